# CPU of the pfdcp bench

## Seen
At commit 87b5c28 the pfdcp bench took 315, 323 and 382 s of CPU at ss, tt and ff in CI, and 391, 380 and 368 s when run alone here with `signoff sim -j 1`. The oscillator runs took about 3 s of CPU a simulated nanosecond, and the band scan alone took 40 ns of them.

## Cause
Three things cost the most. Every oscillator run carried div16, a third of the deck's devices, although it sat in power-down in all but the tuning run. The band scan stepped all sixteen bands, where the spur needs only the band nearest 5.0 GHz. The lock run simulated 30 reference cycles to measure 24.

## Fix
The bench now runs as follows.

- The tail scan is unchanged (3 ns a code), starting at 4 ns in place of 6 ns, and it also reads band 8's frequency at the chosen code.
- With 1/f^2 linear in the band code (1.32 to 1.52 % of band 8's value a code at the three corners), that frequency predicts the lock band. Three bands around it are scanned, and the scan is widened when the nearest band lies on its inner edge.
- The tuning run holds its first point for 4 ns and the next two for 3.5 ns, with the corrections in pump-tune-alternate-periods.md.
- The scans leave div16 out (pump-ff-divider-operating-point.md), and only the tuning deck carries it.
- The lock run simulates 23 cycles and measures the last 20. late_clr moved from the third reference cycle to between the second and third edges.
- Every deck uses KLU.

The oscillator fixture is shared by the scan and tuning decks through benches/pfdcp_fixture.spice. Note that a netlist `.if` on the run's mode, which would have kept one deck, makes ngspice 45 lose the kit's own parameters (rrdl, cp1f and others) when the SKY130 models are included.

## Results
The figures come from `signoff sim signoff/fujclk.toml pfdcp -j 1` on the schematic, before (commit 87b5c28) and after, on the same machine under the same shared load. CPU time under that load varied by up to a factor of two between identical runs of the lock deck, so compare the columns as a ratio.

| figure | ss before | ss after | tt before | tt after | ff before | ff after |
|---|---|---|---|---|---|---|
| spur_dbc | -66.66 | -66.85 | -70.59 | -70.17 | -76.03 | -76.07 |
| vtune_ripple_uv | 559.9 | 553.0 | 388.5 | 385.4 | 238.8 | 239.7 |
| kvco_mhz_per_v | 259.2 | 256.8 | 237.6 | 251.5 | 206.6 | 204.9 |
| vlock_v | 0.844 | 0.853 | 0.801 | 0.809 | 0.826 | 0.821 |
| vtune_cap_pf | 0.666 | 0.661 | 0.700 | 0.696 | 0.707 | 0.709 |
| fb_edge_ps | 69.1 | 69.1 | 55.3 | 55.3 | 45.0 | 45.0 |
| icp_up_ua | 162.3 | 162.3 | 198.1 | 198.1 | 241.5 | 241.5 |
| icp_dn_ua | 164.0 | 163.9 | 198.0 | 198.0 | 238.4 | 238.4 |
| mismatch_lock_pct | -1.02 | -1.01 | 0.02 | 0.02 | 1.31 | 1.31 |
| reset_pulse_ps | 392.5 | 392.5 | 291.6 | 291.6 | 223.6 | 223.6 |
| phase_error_ps | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| late_in_lock_v | 1.1e-05 | 1.1e-05 | 1.2e-06 | 1.2e-06 | 7.3e-07 | 7.4e-07 |
| band | 0 | 0 | 5 | 5 | 12 | 12 |
| tail | 7 | 7 | 5 | 5 | 2 | 2 |
| cpu_s | 391 | 164 | 380 | 164 | 368 | 170 |

The lock deck alone, run with the old bench's own Kvco, lock voltage, pin capacitance and fb edge, reads the spur within 0.04 dB and the ripple within 0.4 % of the old bench at all three corners. The remaining change in the spur comes from Kvco, which the old bench read 5.5 % low at tt (pump-tune-alternate-periods.md), and from the lock voltage that follows it.
