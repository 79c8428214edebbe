# Wider feedback switches stopped the phase buffer

To cut the mismatch of the switches in series with each feedback resistor (0.56 ps rms a spacing in the group study at commit 039b5cf), the transmission gates were widened from nfet 0.5/0.18 um and pfet 0.42/0.15 um to 2 um each. The phases bench at tt with 16 samples (`signoff sim signoff/slarix.toml phases --corner tt --samples 16`, schematic, not committed) then ran the ring 15 to 18 % slower in its first decision at band 27 (samples 1 to 3), and in 9 of the 16 samples phase 0 had no rising edge in the measuring window, so no figure was given.

The run kept only the outputs and the ring nodes, so the cause was not seen. The gates of the switches are driven by en and by en_n from a 0.42 um enable inverter, and each wider switch couples more of ca's full swing onto those nodes. This was not checked. The switches were left at their former sizes.
