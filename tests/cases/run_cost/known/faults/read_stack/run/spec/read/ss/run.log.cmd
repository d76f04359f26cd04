cd known/faults/read_stack/run/spec/read/ss && stdbuf -oL ngspice -b known/faults/read_stack/run/spec/read/ss/run.sp
