# Divider input buffer duty cycle low by 3 %

The first transient of div_inbuf, driven with 0.5 and 0.9 V peak at 2.4 GHz, gave an output duty cycle of 46 to 47 % at every corner.

Cause: the enable header in series with the stage 1 pull-up lowers its trip point, so the self-biased node sits below the trip point of stage 2, which had the same pfet to nfet ratio and no header.

Fix: the stage 2 pfet was narrowed from 3 to 2.5 um. The duty cycle is now 48 to 50 % at tt, ss_hot and ff_cold with the div2 clock as load.
