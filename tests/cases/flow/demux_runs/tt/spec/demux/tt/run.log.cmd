cd /work/wt/records/build/records_demux_tt/spec/demux/tt && stdbuf -oL ngspice -b /work/wt/records/build/records_demux_tt/spec/demux/tt/run.sp
