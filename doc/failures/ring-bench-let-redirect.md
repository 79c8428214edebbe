# Comparison on a let line of the ring deck read as a redirect

While the preset pick was written for the ring deck, a line of the form `let bigger = 64*x/800 < 65` was tried in a plain ngspice run. ngspice takes `<` and `>` on a `let` line as a redirection of the command's input or output, so it tried to read a file named 65 ("65: No such file or directory"), left the vector undefined and warned only when a later `print` asked for it. Comparisons in `if` and `while` conditions are not affected. The ring deck compares only in `if` and `while` lines, and a comparison that a `let` line needs must be written with `lt` or `gt`.
