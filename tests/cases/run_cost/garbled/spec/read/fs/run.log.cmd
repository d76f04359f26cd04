cd garbled/spec/read/fs && stdbuf -oL ngspice -b garbled/spec/read/fs/run.sp
