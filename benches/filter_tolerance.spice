* simulator tolerances of the filter transients, looser than the configuration's reltol 1e-4 and the
* default chgtol 1e-14. Each deck that includes this was run at both settings, and its figures move by
* under a tenth of their margins at tt (Simulation time, the charge floor). At chgtol 1e-13 a clock edge
* was crossed in two steps and a run stopped on 'timestep too small'; at 5e-14 that edge takes nine
* steps, at the default twenty. The thd bench sets reltol alone, since its figure moved more.
.options reltol=1e-3 chgtol=5e-14
