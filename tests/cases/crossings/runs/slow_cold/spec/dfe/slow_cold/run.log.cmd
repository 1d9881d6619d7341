cd /work/wt-crossings/build/crossings/slow_cold/spec/dfe/slow_cold && stdbuf -oL ngspice -b /work/wt-crossings/build/crossings/slow_cold/spec/dfe/slow_cold/run.sp
