# Settling run missed the lock flag after the loop re-size

After the pump went to 75 uA and C1 to 30 pF, the CI run of the loop bench failed at ss_hot and ff_cold with "the logic did not declare lock within 80 cycles of closure". At tt it still locked at 2.943 us.

The cause is the filter's zero, which moved down to about 440 kHz. At ss_hot the preset band runs at 773 MHz at vmid, 3.4 % below 800 MHz, so the loop pulls in from about 3 ns of offset. The offset then decays with the zero's time constant of about 0.4 us and enters the 0.8 ns lock window about 20 cycles after closure, and the lock flag needs 64 in-window cycles after that. The settling run's 80 cycles ended just short of the flag, and the offset still drifted by more than the settling rule's 10 ps a window there.

The fix gives the settling run 130 cycles after closure. At the zero's time constant the offset is then about 10 ps and drifts by a few ps a window when the run ends. The run costs about a third more CPU.

At 130 cycles the CI run at commit d832943 left a drift of 0.0, 1.9 and 0.0 ps between the last two 10-cycle windows at tt, ss_hot and ff_cold, and the lock flag rose 1.38 to 1.52 us after closure. With the zero's time constant of about 20 cycles, 110 cycles leave about 5 ps at ss_hot, half the rule's 10 ps, so the run now stops there.
