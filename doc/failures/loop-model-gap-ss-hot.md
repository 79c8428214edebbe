# Model and transistors apart on the phase step at ss_hot

In the third CI run the loop bench's model_agreement was 3.8 % at tt but 34.6 % at ss_hot. On transistors the 2 ns step fell to 1024 ps after two cycles and 161 ps after four. The model, given the same ring fit and the block figures of the model bench at ss_hot, fell to 1454 ps and 852 ps, about half as fast, and both settled near -300 ps.

The cause is not found yet, so the row stands in `signoff/pending`. The ring table that the model takes at ss_hot comes from the fit's three windows, each opened 12 ns after a vctrl step, while the converter's pole at ss_hot (33 MHz) has a time constant of 4.8 ns. A window that opens before the converter has followed its step reads a frequency too close to the previous one, so the table's slope would come out low at the corner with the slowest converter. That is the first thing to check, with longer waits in the fit deck or a second fit run at the settled vctrl.
