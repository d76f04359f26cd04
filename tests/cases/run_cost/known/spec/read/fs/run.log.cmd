cd known/spec/read/fs && stdbuf -oL ngspice -b known/spec/read/fs/run.sp
