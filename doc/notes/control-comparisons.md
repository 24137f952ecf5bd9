# Comparisons in .control blocks were read as redirects

In ngspice `.control` lines, `>` and `<` in a `let` or `if` are taken as output redirection. `let range_low = rl > vl` wrote a file named after the right-hand side and set `range_low` to `rl`. An early start-up run reported a wrong settling time the same way.

Fix: every comparison in the benches uses `gt` and `lt`, with the right-hand side in parentheses.
