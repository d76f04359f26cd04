cd garbled/spec/read/ss && stdbuf -oL ngspice -b garbled/spec/read/ss/run.sp
