# Solver bounds of the bench runs

Every ngspice run that a bench starts reads a start-up file written into its run folder (SPICEINIT in model/risinj/netlist.py). Besides one thread, it sets the iteration limits and the operating-point ladder:

| line | effect |
|---|---|
| `option itl1=100 itl2=50 itl4=10` | Newton iterations of an operating point, of a DC sweep point and of a transient time point (ngspice's defaults, written out) |
| `optran 1 1 1 0 1n 0` | plain Newton, dynamic gmin stepping and source stepping as before, and no transient operating point (a step of 0 switches it off) |

A transient is bounded by its stop time and its maximum step, and ngspice ends it with "timestep too small". An operating point or a DC sweep point that fails Newton, gmin stepping and source stepping now fails at once with "Error: The operating point could not be simulated successfully" and "simulation(s) aborted", which every bench reports as an error. The start retries of the det, model and lock benches match that message, as they matched "Transient op failed" before. The plain decks (benches/*.sp, benches/behav/*.sp) carry the optran line in their .control section, because they are run by hand or by signoff without a start-up file of the project's.

The noise budget's decks are the one exception. At ss_hot the tank deck's operating points at the forced bias points of the cycle fail Newton, 100 gmin steps and source stepping, and converged before only through the transient operating point (`signoff sim signoff/risinj.toml model --corner ss_hot --samples 0 -j 1`, with the fallback off, stopped there: "NOISE operating point failed"). Their .control section therefore sets `optran 1 1 1 10n 100n 0`, ten steps of 10 ns. On a copy of that deck it solves in under 4 CPU s in all, and its noise spectrum at the first bias point differs from the one of the default 10 µs fallback by 1.4e-5 of its value. The deck without an operating point above ends within about 12 s under the same setting, and the noise decks' readers check each operating point (bias_up, the stage's balance, the tank's oscillation), because a transient operating point returns a state even where no DC solution exists.

## Why the bounds are in the run folder

ngspice reads the .spiceinit of its working folder in preference to the one in SPICE_USERINIT_DIR, which is where signoff writes its own, [spice] init lines included. Every bench writes a .spiceinit into its run folders, so signoff's file never reaches a bench's own runs, and a line in [spice] init would not either. The bench logs show it: they read "No compatibility mode selected", where signoff's file sets `ngbehavior=hsa` (run folder build/cpu/det_s2 of `signoff sim signoff/risinj.toml det --corner tt --samples 2 -j 2` on commit 575794a). The benches have always run without signoff's `ngbehavior=hsa`, `ng_nomodcheck` and `numdgt=10`, and every recorded figure was made that way. That was left as it is here, because changing it moves the figures. The power bench's logic deck (from `signoff sim signoff/risinj.toml pwr --corner tt --samples 0 -j 1` on commit 489afd8), run again with `set ngbehavior=hs` in its start-up file, took 443 CPU s against 593.6 s, but its mean logic current rose from 28.9 to 31.2 µA and clk_ctrl's edges moved, although every device of that deck is a single-finger kit transistor.

## Why the fallback is off

After Newton, gmin stepping and source stepping have failed, ngspice falls back by default on a transient of 10 µs at 100 ns steps with the sources held at their starting values. Its step is cut by 8 whenever Newton fails at a step and shrinks with the truncation error, so its length is not bounded by its 100 nominal steps: it took about 800 CPU s in one det sample and never finished in another (design notes on the detector bench's CPU time and on its pump sweep), and on the test deck below it ran for minutes. It returns the state it ends in, and under a shorter setting (10 steps of 100 ns) it reported success on that deck, which has no DC solution.

## Check

tests/test_solver_bounds.py runs a one-node deck without an operating point (a current source that pushes the node away from its threshold on either side) with the start-up file. It fails in about 0.02 s with the message above. With a start-up file holding only `set num_threads=1`, the same deck was still in its transient operating point after 2 minutes, when it was stopped.
