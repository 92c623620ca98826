# Trim sweep in one ngspice process, and KLU

Every macro bench first trims the macro on the transistors with one short search of KEY per code. Each code used to be its own ngspice run, so the netlist was parsed and expanded once per code. The sweep now runs in one process. The trim pins are driven by DC sources, and for each code the control block sets them with `alter`, runs `tran` again, writes `sweep_CC.dat` and measures the 16 flags just before the clock falls. It quits after the first code whose flags are all below 0.3 vdd, so no code past the pass is simulated.

Each flag measure starts at -1000 V. A failed measure keeps that value, so it can never pass for a low flag, and the deck does not stop on it. A low flag can sit a few nanovolts below ground (ss gave -8 nV), which is why the marker is not simply a negative value. The harness reads every `sweep_CC.dat` again, checks that the deck's measures agree with the waveforms within 1 mV, and fails the run if the codes have a gap, if a code before the last passes, or if the deck stopped on a failing code.

All macro decks now also set `.option klu`. None of them has a noise analysis.

## Runs at tt

Same circuit and header (`signoff sim signoff/centam.toml search --corner tt` and `sense --corner tt --samples 0`, schematic). The sweep has three codes at tt: codes 0 and 1 give flags ffff and code 2 gives 0000, so the controller fuses code 5 in both versions. The machine was shared with other runs, so the CPU times carry a few percent of noise.

| run | per-process sweep, Sparse | one process, Sparse | one process, KLU |
|---|---|---|---|
| sweep of 3 codes, search bench | 171.9 s | 132.0 s | 123.7 s |
| sweep of 3 codes, sense bench | 162.3 s | | 116.8 s |
| search transient | 493.9 s | | 478.6 s |
| sense transient | 173.2 s | | 153.4 s |

Sweep runs at each code match between the two versions. se crosses half supply at 3238.279, 3294.519 and 3352.102 ps for codes 0 to 2 in both, with the same number of time points. With KLU the eight search times of the search bench moved by less than 0.001 ps (search_time_ns = 1.6319 in both), and the sense bench printed the same figures to 0.1 mV and 0.1 ps (match 532.8 mV, miss 497.9 mV, se slack 370.0 ps, trip 674.2 mV).

The standby bench at tt printed leakage_ua = 0.4162 with either solver, in 65.0 s with KLU against 74.1 s.

At ss the one-process sweep also gave ffff, ffff and 0000, as the per-process sweep did, in 133 to 137 s against 173.0 s.
