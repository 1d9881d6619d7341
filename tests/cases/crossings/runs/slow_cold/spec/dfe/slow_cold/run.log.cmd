cd /work/wt/records/build/records_crossings/slow_cold/spec/dfe/slow_cold && stdbuf -oL ngspice -b /work/wt/records/build/records_crossings/slow_cold/spec/dfe/slow_cold/run.sp
