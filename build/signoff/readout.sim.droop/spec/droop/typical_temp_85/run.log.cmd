cd /work/main/build/signoff/readout.sim.droop/spec/droop/typical_temp_85 && stdbuf -oL ngspice -b /work/main/build/signoff/readout.sim.droop/spec/droop/typical_temp_85/run.sp
