# First pulse after opening short at the slow corner

At ss_1v71_125C the first lane pulse after the gate opened was 157 to 175 ps wide in the power deck, against about 200 ps for the later ones. The clock gate had its clock input next to the output and the enable next to ground, so while the gate was closed the stack node charged up with the clock high, and the first falling edge had that extra charge to remove. The Q enable also settled only 27 ps before its clock rose.

The clock device now sits next to ground in both the gate and the mux stage, so the stack node carries the same charge on every cycle. With the latch chain of the enable fix, the first pulses at ss_1v71_125C rose to 184 to 189 ps in the scratch enable-timing deck.
