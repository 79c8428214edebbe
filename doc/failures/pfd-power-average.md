# Detector power misread with uneven steps

Once `benches/pfd.sp` paced its step only around the clock edges, the zero-error run took steps of 20 ps at the edges and up to 500 ps between them. In two trials of that deck at tt, `meas avg` of the supply current over the measured cycle read 63.59 uW with the falling edges unpaced and 63.73 uW with them paced, against 62.11 uW from the deck with a 20 ps cap everywhere. The reset pulse and the skews stayed within 0.1 ps in both.

`meas integ` of the same current over the same cycle read 60.23 and 61.99 uW in those two runs. So `avg` and `integ` of the supply current disagree under uneven steps, and long steps through the falling edges misread the charge that those edges draw. The two measures of up minus dn in the frequency runs, where the steps are uneven too, agree to 0.000002, so the disagreement was seen on the current only. Why `avg` departs there was not found.

The bench now integrates the supply charge over the reference cycle and divides it by the period, and the zero-error run paces all four edges of its two cycles. It then reads 61.99 uW at tt, 0.12 uW below the deck with the 20 ps cap. Even with the 20 ps cap everywhere, `avg` and `integ` differed by 0.4 % at ff_cold (68.43 against 68.16 uW), so part of any change from the earlier power figures comes from the measure and not from the step.
