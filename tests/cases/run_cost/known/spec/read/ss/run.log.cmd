cd known/spec/read/ss && stdbuf -oL ngspice -b known/spec/read/ss/run.sp
