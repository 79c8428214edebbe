# Band bank too small for the fast corner

With 5.4 fF MIM units the bank spanned 435 to 1156 MHz at tt with a fixed 260 uA into the ring's master. The same current at ff_cold gave 727 MHz in band 0 against the 492 MHz that band 0 may reach at vmid. The fast corner lowers the MIM capacitance by 11 % and, through stronger PMOS loads, shrinks the swing from about 1.0 V to 0.7 V, so the whole ring ran 45 to 65 % faster. The units went to 9.2 fF, and after the cell change of the small-swing note they came back to 7.6 fF (1.8 um by 1.8 um), the smallest unit that keeps band 0 below 492 MHz at ff_cold while the top bands at ss_hot keep steps small enough for 2.5 steps of tuning.
