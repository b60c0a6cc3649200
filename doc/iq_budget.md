# I/Q mismatch budget

The four phases reach the lanes a quarter period apart only as far as the devices of vco_buf and qdiv match. The kit's mismatch moves the threshold of each device alone, so the spread of each spacing can be split into the parts that each device and each group of devices contribute. The budget deck (benches/iq_budget.sp) runs the schematic chain from the tank drive through vco_buf and qdiv into the loads that the divider bench gives them: the output gate, div16's input and 15 fF of wire on each phase. It runs once at nominal and then once for each device with its threshold (delvto) raised by 10 mV. tools/iq_budget.py reads the four spacing errors and t(ckn rise) − t(ckp rise) − T/2 from each run, scales each change by that device's sigma, and sums the squares by group.

The sigma of each device comes from the kit's own expression for delvto in its FET models, read at run time. For nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt it is the plain law, 5.456, 5.856 and 10.89 mV·µm over the square root of the gate area. For the regular nfet_01v8 the kit multiplies the whole threshold term by a geometry factor, (0.008·8/L + 0.992)(0.035·7/W + 0.965)(0.001·56/(W·L) + 0.999) with W and L in µm, on top of 3.356 mV·µm. A 1/0.15 device then has 20.4 mV, 2.36 times the plain law, and a 0.5/0.15 device 44.2 mV.

## Budget

The plan allows 3 ps over 20 mismatch samples and four spacings, split as follows.

| Part | Allowance |
|---|---|
| fixed error: nominal spacing, the 5 GHz clock's duty, the drawn wire's imbalance | at most 1 ps |
| sigma of each spacing, every device | at most 0.6 ps rms |
| vco_buf, spread of t(ckn rise) − t(ckp rise) − T/2 | at most 0.4 ps rms |
| qdiv's clocked stacks and output stages | at most 0.45 ps rms a spacing |

## Running the budget

You run the deck, the qdiv bench's 20 fixed-seed samples and the table with `make iq-budget`. It stops with an error when the kit's models are not under PDK_ROOT. The deck is a bench of signoff/fujclk.toml that no row reads, so CI does not run it. You can run the steps by hand:

```
signoff sim signoff/fujclk.toml iq_budget --corner tt_1v80_27C --samples 0 -j 1 --out build/iq_budget/deck
signoff sim signoff/fujclk.toml qdiv --corner tt_1v80_27C -j 2 --out build/iq_budget/samples
python3 tools/iq_budget.py table build/iq_budget/deck/spec/iq_budget/tt_1v80_27C --samples build/iq_budget/samples/spec/qdiv
```

Add `--markdown` to print the table as below. The script fails when a device of vco_buf or qdiv has no run, when a run is missing or unreadable, or when a sample printed no spacing. After you change a block, rewrite the deck's device list with `python3 tools/iq_budget.py devices`.

A device whose gate is held off in operation gets no run, because a threshold step there moves no edge. These are the power-down clamps of vco_buf (xclr and xoff), qdiv's reset devices and the pads that match the reset load. Every other device of the two blocks is stepped, headers and dummy loads included. The loads after qdiv are not stepped.

## Before the redesign

The table comes from bench iq_budget at tt_1v80_27C on the schematic blocks of commit 0037c93 (vco_buf as two single-ended chains, qdiv with attempt 2's taper). The deck took 1263 s of CPU for its 129 runs. Each cell is the sigma that the group adds to a spacing or to the clock skew, and the share is the group's part of the spacing variance.

| Group | Devices | I to Q, ps | Q to Ib, ps | Ib to Qb, ps | Qb to I, ps | ckn − ckp, ps | Share, % |
|---|---|---|---|---|---|---|---|
| qdiv u stage NMOS | 4 | 1.037 | 1.038 | 1.039 | 1.038 | 0.000 | 25.4 |
| vco_buf gain stages 2 to 6 | 30 | 0.787 | 0.805 | 0.797 | 0.779 | 0.782 | 14.8 |
| vco_buf predriver | 6 | 0.730 | 0.764 | 0.755 | 0.720 | 0.833 | 13.0 |
| qdiv t stage PMOS | 4 | 0.743 | 0.743 | 0.737 | 0.738 | 0.000 | 12.9 |
| qdiv Z stacks | 8 | 0.652 | 0.683 | 0.678 | 0.649 | 0.017 | 10.4 |
| vco_buf first stage | 6 | 0.634 | 0.646 | 0.639 | 0.627 | 0.627 | 9.5 |
| qdiv t stage NMOS | 4 | 0.460 | 0.463 | 0.463 | 0.462 | 0.001 | 5.0 |
| qdiv output stage | 8 | 0.405 | 0.404 | 0.398 | 0.399 | 0.000 | 3.8 |
| vco_buf output stage | 6 | 0.259 | 0.276 | 0.272 | 0.254 | 0.303 | 1.7 |
| qdiv cross-coupled pair | 8 | 0.211 | 0.211 | 0.212 | 0.212 | 0.000 | 1.1 |
| qdiv Z pull-ups | 4 | 0.194 | 0.210 | 0.195 | 0.206 | 0.003 | 1.0 |
| qdiv toggle input | 3 | 0.135 | 0.168 | 0.011 | 0.293 | 0.023 | 0.8 |
| qdiv u stage PMOS | 4 | 0.126 | 0.122 | 0.126 | 0.120 | 0.000 | 0.4 |
| qdiv Y stacks | 8 | 0.110 | 0.108 | 0.105 | 0.109 | 0.016 | 0.3 |
| qdiv dummy loads | 20 | 0.034 | 0.045 | 0.047 | 0.037 | 0.003 | 0.0 |
| qdiv Y precharge | 4 | 0.029 | 0.026 | 0.027 | 0.028 | 0.020 | 0.0 |
| qdiv reset inverter | 1 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.0 |
| vco_buf, root-sum-square | 48 | 1.273 | 1.314 | 1.299 | 1.258 | 1.338 | 39.0 |
| qdiv, root-sum-square | 80 | 1.600 | 1.619 | 1.603 | 1.618 | 0.039 | 61.0 |
| all, root-sum-square | 128 | 2.045 | 2.085 | 2.063 | 2.050 | 1.339 | 100.0 |
| nominal error | | +0.010 | −0.445 | +0.309 | +0.125 | +0.636 | |

Every part is over its allowance: 2.09 ps a spacing against 0.6, vco_buf's skew 1.34 ps against 0.4, and qdiv 1.62 ps against 0.45. The four u stage NMOS (2/0.15 µm, 11.2 mV each) lead, and the predriver NMOS xs7n of each chain (also 11.2 mV) gives 0.50 to 0.59 ps on its own. A device on one vco_buf chain moves ckp against ckn, and so it moves all four spacings by the same amount with alternating sign. A device of qdiv moves one phase, and so the two spacings next to it.

The budget agrees with the qdiv bench's 20 fixed-seed samples at tt_1v80_27C on the same commit (schematic, with the package and the lane row).

| Figure | Budget | 20 samples |
|---|---|---|
| sigma of each spacing, I to Q, Q to Ib, Ib to Qb, Qb to I, ps | 2.04, 2.08, 2.06, 2.05 | 1.89, 1.98, 2.06, 2.15 |
| worst of four spacings, median, ps | 2.54 | 2.67 |
| worst of four spacings, range, ps | 0.96 to 5.01 (5 to 95 %) | 1.16 to 5.45 |
| samples over 3 ps | 36.6 % | 8 of 20 |

The budget's figures for the worst spacing come from 20000 random draws of its linear model around the deck's nominal errors. With 36.6 % of samples over 3 ps, a set of 20 samples passes the row iq_mismatch in about 0.01 % of seed sets.

## After the redesign

vco_buf is now one subcircuit with both tank inputs and both clocks, but its two chains are the same devices as before, with a side suffix on each name. The deck on this subcircuit (bench iq_budget at tt_1v80_27C, schematic, commit 5b3d703, 1343 s of CPU) gives the table above to the last printed digit, so vco_buf's part stays at 1.34 ps of skew and 1.26 to 1.31 ps a spacing.

The deck was then run on qdiv's low-Vt taper (t, u and cross pair NMOS on nfet_01v8_lvt, attempt 4 of the I/Q row), without the drawn wire budget, as the divider bench now runs (bench iq_budget at tt_1v80_27C, schematic, commit d46de02).

| Group | Devices | I to Q, ps | Q to Ib, ps | Ib to Qb, ps | Qb to I, ps | ckn − ckp, ps | Share, % |
|---|---|---|---|---|---|---|---|
| qdiv Z stacks | 8 | 0.877 | 2.364 | 0.791 | 2.368 | 0.018 | 23.3 |
| qdiv t stage NMOS | 4 | 0.574 | 2.105 | 0.606 | 2.160 | 0.001 | 18.1 |
| qdiv cross-coupled pair | 8 | 0.572 | 1.967 | 0.787 | 2.186 | 0.002 | 17.8 |
| qdiv Y stacks | 8 | 0.469 | 1.541 | 0.640 | 1.714 | 0.017 | 11.0 |
| qdiv u stage NMOS | 4 | 0.734 | 1.356 | 0.832 | 1.499 | 0.001 | 9.8 |
| qdiv t stage PMOS | 4 | 0.735 | 1.344 | 0.463 | 0.972 | 0.001 | 6.5 |
| vco_buf gain stages 2 to 6 | 30 | 0.782 | 0.786 | 0.775 | 0.770 | 0.782 | 4.5 |
| vco_buf predriver | 6 | 0.746 | 0.764 | 0.750 | 0.733 | 0.830 | 4.2 |
| vco_buf first stage | 6 | 0.625 | 0.630 | 0.623 | 0.618 | 0.625 | 2.9 |
| qdiv output stage | 8 | 0.392 | 0.391 | 0.388 | 0.389 | 0.000 | 1.1 |
| vco_buf output stage | 6 | 0.260 | 0.277 | 0.274 | 0.257 | 0.301 | 0.5 |
| other groups of qdiv | 40 | | | | | | 0.3 |
| vco_buf, root-sum-square | 48 | 1.275 | 1.294 | 1.275 | 1.257 | 1.335 | 12.1 |
| qdiv, root-sum-square | 80 | 1.707 | 4.482 | 1.761 | 4.622 | 0.036 | 87.9 |
| all, root-sum-square | 128 | 2.131 | 4.665 | 2.174 | 4.790 | 1.335 | 100.0 |
| nominal error | | −0.143 | −0.372 | +0.247 | +0.268 | +0.659 | |

This table does not agree with the samples. The qdiv bench's 20 fixed-seed samples on the same divider (schematic, commit 622499d) spread each spacing by 1.75, 1.62, 1.87 and 1.99 ps and read 0.47 to 7.30 ps with a median of 2.25 ps, 4 of 20 over 3 ps, while the budget gives 4.66 and 4.79 ps on the Q to Ib and Qb to I spacings. Those two spacings move by up to 2.2 ps for one sigma of a single device of the Ib rail (the cross pair NMOS xcann, for example), so the deck's nominal point sits where a 10 mV step is not small for them, and the linear model does not hold there. The cause was not investigated, and the linearity check with a step of the other sign was not run on this divider. vco_buf's part is unchanged at 1.34 ps of skew, because its chains are the same devices.

## Limits

The budget is linear in each threshold and adds the devices as independent, as the kit's mismatch is. The deck run again with a step of −10 mV on three of the largest devices (xqdiv.xapun, xbuf_p.xs7n and xqdiv.xaptp, same commit) moved every figure by the same amount with the opposite sign, within 5 %. It leaves out the wire's imbalance and the duty of the clock, which belong to the fixed error, and the mismatch of the loads after qdiv. The deck runs from an ideal supply, while the divider bench carries the package, whose ringing moves the nominal spacing by about 0.3 ps, so the two benches' nominal errors differ by that much. The figures are from the schematic. The extracted qdiv is not in the deck, since the IP's benches still simulate it as a schematic.
