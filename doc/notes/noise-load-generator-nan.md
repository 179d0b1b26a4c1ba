# A noise generator without a value at ff_cold

The noise estimate stopped at ff_cold because the .noise run gave -nan for the channel noise generator of the enable switch xfoot of outbuf at the carrier frequency.

Cause: the switch is fully on with no voltage across it, and the kit's model returns no number for that generator at -40 C and 2.4 GHz. At tt and ss_hot the same generator lies about 140 dB under the largest one of the run, because the buffer sits behind its input coupling.

Fix: a generator without a finite value is left out only when it belongs to one of the tank's loads (div_inbuf, outbuf and their next stages), and the estimate prints each name left out and the count as generators_left_out. A generator of the core without a value still fails the run.
