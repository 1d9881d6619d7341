cd /work/wt/records/build/records_demux_ss/spec/demux/ss && stdbuf -oL ngspice -b /work/wt/records/build/records_demux_ss/spec/demux/ss/run.sp
