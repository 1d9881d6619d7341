cd /work/wt/records/build/records_demux_ff/spec/demux/ff && stdbuf -oL ngspice -b /work/wt/records/build/records_demux_ff/spec/demux/ff/run.sp
