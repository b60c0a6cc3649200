# The edge run ended before the slow corner's feedback edge

The noise bench's first run at ss_1v71_125C failed in the edge run with "the path run shows no feedback, reference or up edge". div16 was counting, but its fourth stage fell 4.26 ns after the release of div_rst, and fb had only come down to 1.10 V when the run stopped 4.5 ns after the release. The deck's timing had only been run at tt_1v80_27C.

The chain now runs 5.5 ns after the release at every corner. Only the last falling fb edge, the reference edge and the first up edge after it are read, so the figures at tt_1v80_27C do not change.
