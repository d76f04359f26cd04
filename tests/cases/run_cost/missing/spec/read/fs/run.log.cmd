cd missing/spec/read/fs && stdbuf -oL ngspice -b missing/spec/read/fs/run.sp
