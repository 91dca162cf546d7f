# Comparisons in ngspice control scripts

## Cause

In a `let` line of an ngspice control script, `>` and `<` are taken as output redirection, not comparison. A line such as `let late = time > 4e-9` wrote a file named `4e-9` and left a vector that was not a comparison, with no error. A divider speed sweep built on `.meas` failed in another way: a stalled divider leaves a `.meas` with nothing to find, and the whole run is then reported as failed instead of the frequency being marked as the limit.

## Fix

Every comparison in the clock benches is written with `gt`, `lt` and `eq`. benches/clk_fmax.sp counts the rising edges of each divider output in a fixed window with vector arithmetic, so a stalled stage gives a wrong count and not a failed measurement.
