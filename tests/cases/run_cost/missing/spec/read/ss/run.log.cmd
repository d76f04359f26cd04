cd missing/spec/read/ss && stdbuf -oL ngspice -b missing/spec/read/ss/run.sp
