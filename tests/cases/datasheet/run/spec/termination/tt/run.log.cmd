cd /work/tiny/run/spec/termination/tt && stdbuf -oL ngspice -b /work/tiny/run/spec/termination/tt/run.sp
