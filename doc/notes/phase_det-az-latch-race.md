# az rising together with latch

The decision of phase_det is held in its stages from the latch's rising edge until the latch closes at the falling edge, so auto-zero must not restart in between. The signal hold (latch, stretched by 2 to 5 ns at its fall) gates az for that reason. If trim_ctrl raises az on the same clock edge as latch, though, az reached the NAND gate one gate delay before hold did. The glitch on azi fired the auto-zero pulse of stage 1 and moved the trip at tt from -5.18 to -5.83 mV.

The rising edge of az is now held back by a slow inverter (azm, CAZ) before the NAND gate, while its falling edge, which opens the window, passes in two fast gates. With az and latch rising together, hold now wins by 1.0 ns at ff_cold, 1.5 ns at ff_hot, 1.8 ns at tt and 2.5 ns at ss_cold, azi stays below 1 mV, and the trip at tt is the same as with az rising at the latch's falling edge.
