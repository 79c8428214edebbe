# Model and transistors apart on the phase step at ss_hot

In the third CI run the loop bench's model_agreement was 5.1 % at tt but 34.6 % at ss_hot. On transistors the 2 ns step fell to 1024 ps after two cycles and 161 ps after four. The model, given the same ring fit and the block figures of the model bench at ss_hot, fell to 1454 ps and 852 ps, and both settled near -300 ps.

The model's offsets fell by a steady 300 ps a cycle, which is what a ring held at one frequency gives: 300 ps in a 20 ns reference period is 1.5 % of 800 MHz, and 812.2 MHz was the top of the model's ring table. That table came from the fit's three points at vmid and 0.15 V either side, 0.654 to 0.954 V at ss_hot, and the model holds a table's end value beyond it. The loop settled at 0.910 V there, and after the step the transistor segment's vctrl rose to 1.034 V, so the model's ring stopped at 812.2 MHz while the transistor ring went on speeding up. At tt the segment's vctrl peaked at 0.976 V, inside that table's top of 0.996 V, which is why tt agreed.

The fit now adds a fourth point at vmid plus 0.35 V, which the model's table takes and the settling run's parabola does not, and the loop bench fails when the segment's vctrl leaves the fitted span after the step. With that change `signoff sim` of the loop bench at ss_hot gave model_error_pct 5.8 % (schematic segment against the model), with the segment's vctrl from 0.889 to 1.034 V inside a table from 0.654 to 1.154 V.

The fit later moved to three points 0.2 V either side of vmid, which the model's table and the settling run's parabola share. After the step the segment's vctrl had peaked 0.155 V above vmid at tt and 0.172 V above at ff_cold in the CI run at commit d832943, inside the new table, and the bench still fails when vctrl leaves it.
