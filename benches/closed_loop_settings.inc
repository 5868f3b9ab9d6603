* SIMULATOR SETTINGS FOR THE CLOSED-LOOP BENCHES
* Included inside .control, after the project's [spice] options, which it overrides for this run.
* reltol 1e-3 and xtrtol 5 take about a third of the CPU of reltol 1e-4. They move a code step by a
* clock cycle or two, which a window read after the plateau has settled does not see, but in a
* marginal case they can decide whether a cycle starts. With xtrtol 7 the slow_cold load-fall run
* stopped on a timestep too small at 4.15 us.
option reltol=1e-3
set xtrtol=5
