# 'Timestep too small' is not the clock buffer's

## What failed

Since the modes were added, macro transients at reltol 1e-3 stopped now and then with "Timestep too
small ... trouble with node xbclk.net1", the inner node of the bench's clock buffer (an sg13g2_buf_4 on
the bench supply). The search, window, modes and function benches were given a 0.05 ns step limit to
get past it (modes-timestep.md), which made the function bench the longest run of the sign-off.

## What the node name means

ngspice names the first node, in its own node order, that fails the Newton voltage test when the step
has been cut below its least step. The bench's sources and buffers come first in our decks, so that is
always a node of the bench's clock buffer. We checked this on one stopped run (the search sequence at fs,
stopped at 32.650 ns, reproduced exactly from the deck of the baseline commit) and on one that stops
within 0.31 ns of the start (the function sequence at tt with chgtol 1e-12), by moving lines of the deck
and nothing else:

| deck order | node named | stop |
|---|---|---|
| bench sources and buffers first (as the harness writes them) | xbclk.net1 | 0.307376 ns |
| the macro first | xdut.xctl.ckn (control's first inner node) | 0.307376 ns |
| the flag load buffers first | xload0.net1 | 0.307376 ns |
| a 50 ohm source resistance ahead of the clock buffer | n_clkr (the buffer's input) | 32.6496 ns |

The stop is the same time point whatever node is named. After a failed Newton iteration ngspice divides
the step by eight and tries again from the last accepted point; every retry here ran into the iteration
limit (1313 iterations on the last time point) until the step was 6e-22 s. At such steps the charge terms
of every capacitor dominate the matrix and a small inconsistency in any device's charge moves every node
by more than vntol, so all nodes fail and the first one is reported. A deck of three kit cells at rest,
run on with its step held to 1e-20 s, stopped the same way at 1.6e-24 s.

## What did not change it

Each of these reran the stopped search run at fs (32.650 ns) or the early stop at tt (0.307 ns) and
stopped at the same time point: itl4 = 50, rshunt = 1e12, vntol 1e-5 and 1e-4, abstol 1e-10, gmin 1e-10,
method = trap, the Sparse solver in place of KLU, a 1 fF capacitor on the buffer's inner node, the buffer
copied with its junction areas left to the model and with one finger on its input PMOS, and the trim
bank's unit capacitors without the kit's 55 mOhm series resistor. The clock buffer changed for a buf_8
ran through, as did chgtol 1e-13, but chgtol 1e-12 stopped within 0.31 ns of the start and chgtol 1e-13
stopped a sense sample at tt at 12.9 ns. On the whole function sequence at tt, chgtol 1e-13 stopped at
0.377 ns with no step limit and at 222.7 ns with a 0.1 ns limit, and ran through with the 0.05 ns limit
(verification-cost.md). The early stops come in the power-up from the initial conditions: with the
periphery supply, the matchlines and rml also started at the supply, the same deck got past the first
nanosecond, but it stopped at 3.46 ns instead. The function bench at tt was also run with the operating point computed from the initial conditions in place of 'uic' (so that the transient starts from a consistent state) and the step left to the error control: its first trim code spent over 9 minutes of CPU in ngspice's dynamic gmin stepping without reaching an operating point, and was stopped there. What starts the spiral depends on where the error
control happens to put the steps, not on one device, and we did not find a setting that removes it.

## Later tries

Read for these: the kit's PSP103 Verilog-A source (PSP103_module.include, its noise block) and the
load routine of an ngspice OSDI source found in a public index, which may differ in detail from the
ngspice-45 installed here. In that routine an OSDI device adds nothing to ngspice's convergence test
but a flag when its own limiting acted, so Newton is judged on the node voltages alone. Every PSP103
instance carries an internal node NOI for induced gate noise, with a conductance 1/mig to ground and
a charge CGeff V(NOI); mig is clipped to 1e-40 when the channel-noise branch is skipped. In a transient
V(NOI) stays at zero, so this node was not shown to start the stop; it is where a next look would go. The
encoder block run on KLU at the ff process's trim conditions stopped with 'singular matrix', and
ngspice named such a node (xenc.xmaddr1_p4's NOI); on the Sparse solver the same deck ran through.

Each run below is the function bench's deck at tt (extracted core, reltol 1e-3, chgtol 1e-13) cut to
its first 30 ns, the power-up and three writes, on this machine with other runs beside it:

| setting | outcome | Newton iterations | accepted time points (rejected) |
|---|---|---|---|
| 0.05 ns step limit (the bench's setting) | ran through | 2176 | 671 (1) |
| no step limit | ran through | 2135 | 229 (24) |
| no step limit, cshunt 1e-18 F on every node | ran through | 1952 | 225 (21) |
| no step limit, cshunt 1e-17 F | stopped at 0.480 ns | 2838 | 23 (15) |
| no step limit, a pacing source: two 1 GHz sinusoids in quadrature on 1 pF each, switched on from 0.2 ns before each clock edge to 2.5 ns after a rising and 1.5 ns after a falling one, so that the error control holds short steps there and lets them grow between | stopped at 3.447 ns | 3472 | 76 (24) |
| the same pacing source at 2 GHz | ran through | 2685 | 564 (201) |

The no-limit run passed the 0.377 ns at which the same sequence stopped before
(verification-cost.md), and without the limit its long steps each took about nine Newton iterations, so
over these 30 ns the limit cost no iterations at all. A pacing source that lets the step grow only
between the clock's edges stopped at 1 GHz and was dearer than the limit at 2 GHz. Over the first
14 cycles an earlier pair of runs gave 10,455 iterations with the limit against 7,296 without
(verification-cost.md), so lifting the limit everywhere would save at most about 30 % of this bench.

## Fix

The harness runs a transient that ngspice stops this way once more, from the start, with the step held
to 0.05 ns and the default charge floor, the settings under which every macro transient here has run
through. The rerun is logged in the bench's output, its CPU is added to the bench's, and a second stop
fails the bench. The search and window benches let the error control choose the step again. The
function and modes benches keep the 0.05 ns limit, because without it the function bench stopped in
both of the two runs tried, and they gain their speed from the charge floor instead.
