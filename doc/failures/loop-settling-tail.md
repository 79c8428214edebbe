# Settling run missed the lock flag after the loop re-size

After the pump went to 75 uA and C1 to 30 pF, the CI run of the loop bench failed at ss_hot and ff_cold with "the logic did not declare lock within 80 cycles of closure". At tt it still locked at 2.943 us.

The cause is the filter's zero, which moved down to about 440 kHz. At ss_hot the preset band runs at 773 MHz at vmid, 3.4 % below 800 MHz, so the loop pulls in from about 3 ns of offset. The offset then decays with the zero's time constant of about 0.4 us and enters the 0.8 ns lock window about 20 cycles after closure, and the lock flag needs 64 in-window cycles after that. The settling run's 80 cycles ended just short of the flag, and the offset still drifted by more than the settling rule's 10 ps a window there.

The fix gives the settling run 130 cycles after closure. At the zero's time constant the offset is then about 10 ps and drifts by a few ps a window when the run ends. The run costs about a third more CPU.
