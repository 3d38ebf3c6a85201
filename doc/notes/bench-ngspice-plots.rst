Vectors lost between analyses
=============================

The first trim search kept its code in a vector, and the loop bench read the
first of its two .ac runs as ac1. Both failed: a vector made by `let` lives
in the plot of the last analysis and is gone after the next `op`, and plot
numbers count every earlier analysis. The search now keeps its state in
control variables, and the loop and noise benches clear the plots with
`destroy all` before their runs, so the names restart at ac1 and noise1.
