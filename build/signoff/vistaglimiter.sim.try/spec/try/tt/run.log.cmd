cd /work/main/build/signoff/vistaglimiter.sim.try/spec/try/tt && stdbuf -oL ngspice -b /work/main/build/signoff/vistaglimiter.sim.try/spec/try/tt/run.sp
