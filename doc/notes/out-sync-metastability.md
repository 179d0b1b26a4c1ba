# Short first pulse at the capture point at ss and -40 °C

The gate bench at the slow cold crossing (ss, 1.71 V, -40 °C) found a first pulse of 30.7 % of the period after an enable whose edge met the first flop's sampling edge (bisected to 70.9 ps). Every other phase gave at least 47 %. The first flop resolved 296 ps after the falling edge instead of about 130 ps, the second flop's output came late, and the enable latch closed with clk rising while its input was still moving. The latch resolved 250 ps later, after the nand clock had risen.

Cause: the latch keepers were minimum-size clocked inverters, so every latch regenerated slowly, and the enable latch closed on clk itself, about 80 ps after the second flop's output normally arrives.

Fix: keepers as strong as the forward inverters, which costs nothing because they are clocked off while their pass gate conducts, and the enable latch clocked from the first two taps of the nand clock delay, so that it closes about 50 ps after clk rises and still before the nand clock rises.
