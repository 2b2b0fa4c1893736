.. ------------------------------------------------------------------------------
.. design_review.rst : review findings, fixes and what covers them
.. ------------------------------------------------------------------------------

====================
Design review table
====================

1. Findings of the architecture's review
========================================

The architecture's design review (Design review of the plan) found the
cases below before design work began.
Each is kept with the case that fails, its severity, the fix or the reason
for none, and the test or run that covers it. "Not built yet" marks a finding
whose part has no code yet. Its row stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The release-switch fault planted in the schematic template alone left
       the layout, and so the extraction, with the switch. The wake-up row
       passed and LVS failed instead.
     - high
     - One device description, design/opamp.toml, feeds the schematic
       renderer and the layout generator. The circuit faults are patches to
       it, and their build reruns both.
     - tests/test_layout.py (one description, a device missing on one side
       fails); tests/test_faults.py (each patch applies to the description);
       the [[fault]] entries of signoff/integrator.toml.
   * - R2
     - With the release switch gone, R2's far end at vcm holds the outputs at
       vcm, and a wake-up figure read from the output common mode alone
       reads about 0 ns.
     - high
     - settle_ns requires the output and virtual-ground common modes within
       1% of v(vcm) and the vdd current at 90% of its pd-low value, over a
       window of at least 1 us, and prints the window end when that never
       holds.
     - wakeup bench; tests/test_measure.py; the no_release_switch fault,
       which reads the window end (1300 ns) at the three corners.
   * - R3
     - In power-down the outputs drift to a rail, and on release C1 kicks the
       virtual grounds, whose charge returns only through R1 (about 300 ns).
     - high
     - Transmission gates hold outp, outn, inp and inn at vcm during
       power-down and for a short delay after it (finding D4). Mirror lengths
       stay at 0.5 um.
     - wakeup bench at the corners of signoff/integrator.toml, printing
       vg_settle_ns. Since the crossings were run, these include ss, -40 C,
       1.62 V with res and cap low (Opamp at the crossing corners).
   * - R4
     - A 3-bit bank of +-25% misses the kit's R1 C1 spread of 0.60 to 1.53.
     - high
     - A 4-bit bank for 0.65 to 1.67 of C1 and a trim table keyed on res,
       cap and temperature.
     - tests/test_network.py (one entry against a hand calculation, the
       extreme codes 0 and 15, half an LSB at each entry); the trim bench
       at every corner.
   * - R5
     - ngspice 45 drops the res_xhigh_po body temperature coefficient, so
       every bench sees flat resistors.
     - high
     - The network stage computes with the kit's coefficient, and the gap is
       written down.
     - the network stage's table, read from the kit's model files
       (tests/test_network.py); tests/misses/test_res_drift.py; a row in
       signoff/pending.
   * - R6
     - Trim switches at the virtual ground barely conduct at 1.62 V, and not
       at all at slow and cold.
     - high
     - pfet_01v8_lvt switches with the body at vdd, sized for Ron times the
       MSB capacitance under Ts/20 at ss_hot and at ss, -40 C, 1.62 V, both
       at cap high, their capacitance counted in Cvg.
     - tests/test_network.py (the switch record against a fresh ngspice run,
       Ron C / Ts at both slow corners); the trim bench; the code0_cold
       corner (ss, -40 C, 1.62 V).
   * - R7
     - CI did not fit 60 minutes on 2 cores.
     - high
     - Every CI step prints its start and end, and fault builds rebuild only
       the opamp.
     - doc/ci_budget.rst, measured on this machine and under two cores.
   * - R8
     - The loop probe sees a second unity crossing near 1 MHz / A0 and has no
       DC operating point, and reading the first crossing lets the
       halved-Miller fault escape.
     - medium
     - DC feedback across C1 by large inductors (for the differential mode
       only, finding D1), a sweep from 100 kHz, the last falling crossing
       read, and a failed run when there is not exactly one.
     - loop bench; tests/test_measure.py; the half_miller fault, caught at
       30 to 33 deg.
   * - R9
     - A finite-compliance bias source drives ibias into junction breakdown
       when the release switch opens.
     - medium
     - The benches' bias is a pfet_01v8 mirror from vdd fed by an ideal
       20 uA.
     - supply bench with pd high (ipd_ua).
   * - R10
     - GBW sized as gm1 / 2 pi Cc overstates the measured crossing.
     - medium
     - The hand calculation takes 0.8 of gm1 / 2 pi Cc, and the openloop
       bench reads the real crossing with the network as load. The sizing
       model is not built yet.
     - openloop bench (gbw row); the sizing model's comparison is not built
       yet.
   * - R11
     - A sinking DAC shifts the virtual-ground common mode by 0.33 to 0.44 V.
     - medium
     - A complementary current-steering DAC is assumed, and R1 comes from a
       noise split that includes the DAC.
     - tests/test_network.py (R1 and the DAC share against a hand
       calculation).

2. Findings of the design work
==============================

The cases below were found while the first cut was simulated on the
schematic. Each was shown by a run of the bench named, and each fix holds on
the extracted netlist in `signoff run`.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - With a plain inductor from each output to its input, the operating
       point settles with both outputs near vss and the input pair cut off:
       the input common mode follows the output common mode down, and the
       CMFB acts only through the loads. The openloop bench then read
       -102 dB of gain.
     - high
     - The benches close the DC loop for the differential mode only, through
       a VCVS pair and 1e6 H inductors, and hold the inputs' common mode at
       vcm for DC.
     - openloop, loop, noise, supply and cmstep benches.
   * - D2
     - Read in place as v(out) / v(in), the open-loop gain flattens at about
       C1 / (C1 + CL) above the crossing, because C1 feeds the input to the
       output. The first cut read 455 MHz at ss_hot where the real crossing
       was 182 MHz.
     - high
     - The openloop bench opens the loop at the opamp's inputs for AC and
       ends C1 on the inputs of a replica opamp, so the output sees C1 in
       series with the real virtual-ground capacitance.
     - openloop bench (gbw row); the half_input_pair fault, caught at
       195.5 MHz at ss_hot.
   * - D3
     - With the tail only 0.14 to 0.17 V above vss, it worked in triode. A
       rise of the output common mode coupled through C1 into the inputs, so
       the tail passed more current and the output rose further. This
       positive feedback nearly cancelled the CMFB, and a 50 uA common-mode
       step drove the outputs to vss at ss_hot.
     - high
     - An input pair of 160/1 in weak inversion gives the tail about
       0.24 V. The CMFB pair runs at the input pair's current density, so its
       tail sits at the same voltage and the two mirror ratios agree.
     - cmstep bench at the three corners.
   * - D4
     - On release, the second stage's NMOS loads turned on before the PMOS
       drivers, whose gates start at vdd. The output common mode fell to
       0.3 V, C1 carried the step into the virtual grounds, and their charge
       returned only through R1. The wake-up read 720 to 780 ns.
     - high
     - The hold switches release about 60 to 90 ns after pd falls, through
       an RC delay and a NOR gate. The first-stage load gates are no longer
       pulled to vdd. The second-stage load gates are fed through a 15 kOhm
       filter. The input holds are 8/0.15. The CMFB sense divider is
       2 x 50 kOhm, so the sensed common mode no longer lags the output.
     - wakeup bench.
   * - D5
     - With the release switch deleted, the pd-low operating current is that
       of an unbiased opamp, so "90% of the pd-low value" holds at once and
       the three conditions of the architecture can pass a dead opamp.
     - medium
     - settle_ns also requires the current into ibias to reach 90% of the
       bench's 20 uA reference.
     - tests/test_measure.py; the no_release_switch fault.

3. Cases from the second review of the architecture
====================================================

The three cases below were raised by reading vireo-sizer architecture.
Each held for the architecture as written.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - settle_ns taken when the conditions first hold together passes a
       common-mode loop that rings through the band after that instant.
     - high
     - settle_ns is the time after which every condition stays true to the
       end of the window. The window's end is printed when any is false
       there.
     - tests/test_measure.py (a trace true at first, leaving the band and
       coming back reads its last entry); wakeup bench.
   * - 2
     - A mid-band tone puts its third harmonic out of band, so the SNDR
       misses the integrator's main distortion.
     - medium
     - The tone sits on an odd bin below a third of the band edge (bin 37 of
       4096, bin 149 of 16384), and the SNDR function refuses a tone whose
       third harmonic falls out of band.
     - tests/test_sndr.py. The modulator bench is not built yet.
   * - 3
     - The trim table applies the kit's resistor temperature coefficient,
       which ngspice drops, so a bench that takes the table's code judges a
       mistuned loop.
     - high
     - Each simulated corner is to set the bench's trim code from the
       resistance that ngspice simulates, while the delivered table keeps the
       kit's coefficient, and both codes are printed.
     - not built yet (network stage); a row in signoff/pending.

4. Open questions for the network stage
=======================================

The modulator chain of the architecture (NTF, DT simulation, CT conversion
with excess-loop delay, scaling) was found sound in the architecture's
review, and its code is covered by tests/test_ntf.py, tests/test_sndr.py and
tests/test_loop.py and by the flip_feedforward fault. Two results of
`vireo-sizer loop specs/paper.toml` bear on later stages.

First, the reference's Table 1 gives g1 = 0.11. With the states in the
reference's units the loop stage finds g1 = 0.011, which is what an optimised
zero at 0.34 of the band edge needs, so the table's value may be a misprint.
The comparison is printed and never gated.

Second, the loop stage scales every state to 0.8 of the allowed swing, which
puts the first integrator's coefficient near 0.95 (vireo-sizer loop
specs/receiver.toml).
With R1 = 60 kOhm at 80 MS/s that asks for C1 of about 0.22 pF, while the
architecture's network section expects 2 to 3.5 pF, a first integrator that swings
about a tenth as far. The network stage now settles it by scaling the first
state down by k (Section 8).

5. Review of the design changes
===============================

The changes of Section 2 and the new wakeup rule were handed to a reviewer who
had no part in them, with the architecture, the specification table and the change.
The reviewer ran the benches on a copy of the project at the three signoff
corners and at seven crossings (ss, tt and ff at 1.62 to 1.98 V, -40 and
125 C, res and cap high and low). The rows below give each case, and the
runs named there were made on the extracted netlist with those crossings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The hold release came from a fixed RC delay while the common-mode loop
       settled in 60 to 92 ns under weak output holds. At ff_cold the release
       came 18 ns early, and with the delay resistor 10% shorter the extracted
       wakeup read 271 to 333 ns.
     - high
     - The common-mode loop is damped (V6), so it settles well inside the
       delay. Only the input holds wait for the delay, and the output holds
       follow pd. The logic nets are routed above a vss track, away from the
       sense node, whose kick from holdb had pulled the output common mode
       35 mV at release. The delay resistor is 1.5 times longer.
     - wakeup bench: 58, 63 and 53 ns extracted at tt, ss_hot and ff_cold,
       52 to 71 ns at six of the seven crossings, and 52 to 63 ns at the
       three corners with the delay resistor 20% shorter or longer.
   * - V2
     - A short pd pulse left the delay node charged, so the holds let go at
       once on the next release: 549 ns at tt after a 40 ns pulse.
     - medium
     - An nfet on pd empties the delay node when pd rises.
     - a run of the wakeup deck at tt, extracted, with a second 40 ns pd
       pulse: the input holds let go 107 ns after it, and both common modes
       were inside 1% of vcm 56 ns after it.
   * - V3
     - The common-mode conditions hold trivially while the nodes are held, so
       a hold that never lets go passes the wakeup row.
     - medium
     - After the window a differential step at the R1 inputs must make the
       opamp's integrator ramp within 0.9 to 1.1 times a reference
       integrator of the same kit R1 and C1 around an ideal amplifier, or the
       window end is printed (Section 6, W1 and W2).
     - tests/test_measure.py; the stuck_hold fault, whose input holds stay
       on and which ramps at 0.43 to 0.80 of the reference, extracted.
   * - V4
     - At the slow-and-cold crossing the release switch, an nfet alone,
       dropped 0.75 V and passed only 11.6 uA, and the input holds barely
       conducted.
     - medium
     - The release switch is a transmission gate, and the input holds'
       pfets are 20/0.15.
     - wakeup at ss, -40 C, 1.62 V: 71 ns with res and cap high and 296 ns
       with them low. The low case was mended with low-Vt input-hold pfets
       and is a corner of signoff/integrator.toml (Opamp at the crossing
       corners, Section 5).
   * - V5
     - The half_input_pair fault is caught by only 4.5 MHz at ss_hot
       extracted (195.5 MHz), because the 160/1 pair runs near weak inversion
       and halving its width cuts gm by only 12%.
     - medium
     - None. The pair is sized for the tail's headroom and for
       noise, and its current sets GBW with about 10% margin. A smaller
       margin would make the row itself fragile.
     - the half_input_pair fault in `signoff run`. After the crossings were
       mended it reads 186.3 MHz at ss_hot, with the design at 219.4 MHz.
   * - V6
     - The common-mode loop was poorly damped (damping ratio 0.22 to 0.37,
       phase margin 22 to 35 deg by a probe at the CMFB pair's gate on a copy
       of the netlist), because the load gates put a pole near 35 MHz.
     - medium
     - The CMFB-controlled loads and their diode are 0.5 um long, so the pole
       moves up by about four.
     - cmstep bench (cm_peak_mv, cm_settle_ns).
   * - V7
     - At ff, 125 C, 1.98 V the power-down current is 5.3 uA, mostly m6's
       leakage through the output holds into vcm.
     - low
     - None at first, the row being a stretch row. The crossings mend gave
       the second-stage drivers a 0.18 um length and the pd inverter's pfet
       a 0.18 um length, which brought it to 0.68 uA (Opamp at the crossing
       corners, Section 5).
     - supply bench at the corners of signoff/integrator.toml, ff, 125 C,
       1.98 V among them.
   * - V8
     - The benches leave out the trim bank's and the DAC's capacitance at the
       virtual grounds. 0.2 pF per side costs 2.4% of GBW at ss_hot.
     - low
     - Counted once the integrator cell and the network stage exist.
     - not built yet.

6. Second review of the fixes
=============================

The fixes of Section 5 went to a second reviewer with no part in them, who
ran 31 extracted simulations and the drc, lvs and pex checks on a copy.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - The first ramp check judged the ramp against the nominal 2 probe_v /
       (R1 C1). An input offset adds its own drift through C1, and a 5 mV
       offset moved the ratio from 0.73 to 0.55 at ss_hot, near the old
       0.5 limit of a healthy cell.
     - medium
     - The slope over the 100 ns before the step is taken off the slope
       after it, for the cell and for the reference alike.
     - tests/test_measure.py (an offset drift of either sign leaves the
       ratio at 1).
   * - W2
     - A cell whose input holds stay on still ramped at 0.72 (tt), 0.59
       (ss_hot) and 0.52 (ff_cold) of the nominal slope and passed.
     - medium
     - The cell's ramp is compared with a reference integrator of the same
       kit R1 and C1 in the bench, within 0.9 to 1.1. Healthy cells read
       0.982 to 0.992 at the ten corners and crossings, extracted.
     - the stuck_hold fault in `signoff run`; wakeup bench.
   * - W3
     - With the release switch deleted, vg_settle_ns printed 0, which reads
       as a pass.
     - low
     - vg_settle_ns also reads the window end when the integrator does not
       ramp.
     - tests/test_measure.py.

The reviewer found that pd toggling during the delay, pd rising while the
holds are on, and glitches of 0.5 to 5 ns all restart or keep the delay, with
the common modes inside the band 14 to 56 ns after the last falling edge. The
logic tracks pass drc, lvs and pex, and their largest coupling into the
inputs is 1.2 fF.

7. Random fault draw
====================

A draw of ten random device faults of the description (seed 20261220), each
rebuilt and run through the specification rows at the three corners, found
the cases below. The figures of the fixes and of the listed cases are given
in "Testbench checks and the power-down entry".

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - Five of the ten faults ran benches from DC points that no circuit has
       (the sense node at 9e14 V or -116 V, outputs at 2.9 V or -3.5 V), and
       two of the ten catches came only from such points.
     - high
     - Every bench writes the point that its analysis ran from, and its post
       script fails the run when a net of the cell lies more than 0.1 V
       beyond a rail. Such a run gives no value, so it is neither a pass nor
       a catch.
     - tests/test_opcheck.py, with the supply deck run through ngspice on the
       opamp and on the opamp held 0.7 V above vdd at one output; every
       bench in `signoff run`. The opamp without its nulling resistors no
       longer lands beyond the rails once the benches solve their trim
       code's operating point first, and that case is a listed miss
       (tests/misses/test_floating_nulling_nodes.py).
   * - F2
     - The hold NOR's pd pfet fed from zn instead of vdd left holdb at
       0.98 V with pd low, and every row passed.
     - medium
     - The supply bench prints logic_error_mv, held to 80 mV by the project
       row logic_levels.
     - the norc_source_on_zn fault.
   * - F3
     - With mhopn deleted, outp's power-down hold is its pfet alone, and
       every row passed.
     - low
     - None. The pdentry bench separates the fault at tt and ff_cold, but
       the healthy cell is as slow as the fault at ss, -40 C, 1.62 V, where
       both output holds barely conduct.
     - signoff/pending (draw:no_output_hold_nfet).
   * - F4
     - mnora's drain on norm delays hold by 1 to 2 ns when pd rises.
     - low
     - None, because the output holds follow pd directly and no figure of
       the specification moves.
     - signoff/pending (draw:nora_drain_on_norm).

8. The network stage
====================

The revised architecture's review (findings R12 to R15) named four faults that the
network stage must answer, and a reviewer with no part in the stage then
worked the cases N1 to N14 against the stage as first built (commit c2dd4d0),
from the specification and the change alone. Each row gives the fix made and
the test or run that covers it. The figures of the fixed stage are those of
"Network mapping".

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R12
     - Scaling the first state by k on some paths only breaks the loop, and
       k moves the beta problem to the summing opamp.
     - high
     - b1, c1 and g1 are divided by k and c2 and a1 multiplied by it, the
       pulse check runs again on the final coefficients, and k is bounded by
       the summing opamp's feedback factor; where that bound stops k, R1 is
       lowered and the cost printed.
     - tests/test_network.py (the five paths, the pulse check failing with
       c2 scaled alone, k, R1 and C1 against a hand calculation).
   * - R13
     - The C1 trim restores b1 but not the DAC path c1.
     - high
     - The DAC unit current is kappa/2 across a res_xhigh_po strip equal to
       R1, so c1 follows b1 through one code. Integrator 3's DAC branch is a
       fixed fraction of the same unit.
     - tests/test_network.py (the reference strip equals R1; every drawn
       path, the branch included, within half an LSB).
   * - R14
     - Only C1 was trimmed, so integrators 2 to 4 kept the raw RC spread.
     - high
     - C2, C3, C4 and the summation capacitors carry banks of the same ratios
       on the same code. The integrators' capacitors are arrays of one plate,
       so their R C products track over the cap corners, and the table fails
       an entry where a later integrator strays more than 0.15 LSB from
       R1 C1.
     - tests/test_network.py (tracking on both sides of its limit);
       the modulator bench that would apply each corner's factors to
       integrators 2 to 4 is not built (signoff/pending).
   * - R15
     - The benches never ran the table's extreme codes.
     - medium
     - Two CI corners force codes 0 and 15 at the passives and temperature
       that call for them, with the network's strips lengthened so that
       ngspice's flat model reads the kit's resistance there.
     - the code0_cold and code15_hot corners of signoff/integrator.toml;
       tests/test_network.py (their parameters follow the table).
   * - N1
     - Cvg counted every trim switch as off. On the integrator schematic at
       tt, code 5, Cvg was 1016 to 1063 fF against 960 fF, and beta1 0.59.
     - high
     - The switch record holds the on capacitance (channel and both
       junctions, 4.0 fF/um) beside the off one, and Cvg counts the on
       widths at the nominal code. beta1 is aimed at 0.62 there.
     - tests/test_network.py (the hand calculation uses both figures);
       the switch record against a fresh ngspice run.
   * - N2
     - beta1 at code 0 was 0.53 and neither printed nor checked.
     - medium
     - The stage prints beta1 at codes 0, nominal and 15. The limit of 0.6
       holds at the nominal code, as the specification states it; code 0 is
       run in CI at ss, -40 C, 1.62 V.
     - the stage's printout; the code0_cold corner.
   * - N3
     - The summing opamp's bound used the spec's C4, not the drawn one, and
       its Cvg reused the first opamp's input and left out the banks'
       switches.
     - medium
     - The bound is taken at its least over code 0 at cap high, the nominal
       code and code 15 at cap low, with C4 drawn upward, every bank's
       switches and the summing opamp's own input (summing_input_ff).
     - tests/test_network.py (k against the hand calculation of all three).
   * - N4
     - Drawn as a capacitor on the summing node, the direct path a0 passes
       through the summing opamp's pole. In the reviewer's own loop model
       the loop was unstable at every amplitude unless a0 and integrator 3's
       DAC branch were switched 0.25 to 0.5 clock early.
     - high
     - None in this stage. The direct path's drive belongs to the DAC and
       summing opamp cells of the next release, and the bound of 212 MHz
       was derived with the direct path ideal.
     - signoff/pending (plan:loop:direct_path), with the reviewer's figures.
   * - N5
     - The benches drew the a1 capacitor at its design value, left out
       r_x1, and ran the forced codes with ngspice's flat R1. With all four
       the code-15 phase margin read 44.8 deg against 46.9 deg.
     - medium
     - The benches draw the a1 bank and the rest of the summing node as
       banks on the corner's code with their switches, add r_x1, and scale
       the strips at the forced corners.
     - every bench in `signoff run`; the forced corners.
   * - N6
     - The table's GBW offset assumes 250 MHz; at the corners' 191 to
       307 MHz six entries passed half an LSB.
     - medium
     - The trim bench runs at every corner, so its row judges each code
       with that corner's opamp.
     - the trim_ugf row at every corner.
   * - N7
     - An off bit's bank node floated and, with the integrator's swing,
       reached the point where the off switch conducts, pumping up to
       149 fC into the virtual ground.
     - medium
     - An nfet (0.42/0.15) ties each bank node to vcm while its bit is off.
     - the integrator's description; every bench's bank.
   * - N8
     - Ron C_MSB / Ts was met at cap nom only: 0.059 at ss, -40 C, cap high.
     - low
     - The switches are sized with the cap-high LSB.
     - tests/test_network.py (Ron C / Ts under 1/20 at both slow corners
       and both caps).
   * - N9
     - The DAC reference strip's noise was outside the split: 53.5 nV/rtHz
       unfiltered.
     - medium
     - The reference is filtered at dac_reference_hz (10 kHz), and its
       noise, mixed onto the signal by the DAC, is counted in the DAC share.
     - tests/test_network.py (the DAC share against a hand calculation, reference included).
   * - N10
     - Integrator 3's DAC branch was a fixed current that no check saw.
     - low
     - The branch is a fraction of the DAC unit from the same reference,
       and the drawn-path check holds it.
     - tests/test_network.py (every drawn path within half an LSB).
   * - N11
     - The summation capacitors' plates differ from C4's, so their ratios
       drift by up to 3.9% over the cap corners.
     - low
     - Printed at both cap corners. A bank built of C4's plate would round
       its LSB to whole plates, which for a3 costs more than the drift. The
       reviewer's model read 70.4 to 71.0 dB at those corners.
     - the stage's printout (drawn_error at cap low and high).
   * - N12
     - The 212 MHz bound did not hold -5 dBFS at one of 8 start phases in
       the reviewer's model; -4.5 dBFS held.
     - medium
     - None in this stage; the summing opamp is a cell of the next release.
     - signoff/pending (plan:loop:direct_path).
   * - N13
     - The drawn network was never run as a loop.
     - low
     - The stage simulates the loop with its drawn coefficients at the MSA
       and fails it when its SNDR lies more than 1 dB from the ideal loop's.
     - the stage's drawn_sndr_db; tests/test_network.py.
   * - N14
     - The benches' switches had no junctions (ad and as of 0).
     - low
     - The trim switches carry the junctions of their 0.29 um diffusion, in
       the integrator's netlist and in the benches.
     - the rendered integrator netlist and benches.

9. Repairs after the first full review
======================================

A review ran the project as a new user would, fed it bad specs, drew random
device faults and read the crossings. Its findings, the two of the revised
architecture's review that concern the crossings and CI (R16 and R17), and the fix
of each are listed below. The random draw's own rows are those of Section 7.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - `make` on a fresh clone ran the system python3 and stopped on a
       missing scipy, because the Makefile chose its interpreter before the
       virtual environment existed. CI hid it by calling `make venv` first.
     - high
     - The interpreter is always .venv/bin/python, built by a rule on first
       use, and the package is installed editable so that `vireo-sizer` is
       on the virtual environment's path.
     - .ci/run, which runs `make` and then `make test` on its checkout with
       no other step before them.
   * - S2
     - Bad specs gave tracebacks, were accepted silently or were refused
       only after earlier stages had rewritten build/.
     - high
     - The whole spec is read against a schema before any stage writes.
       Every problem is named with the spec's path, and each stage writes
       under temporary names that are renamed into place only when it ends
       without an error.
     - tests/test_spec.py and tests/test_cli.py, with the inputs in
       tests/cases/specs/.
   * - S3
     - The tool read its templates and cell descriptions from the current
       folder, so `benches` run elsewhere wrote nothing and exited 0.
     - medium
     - The project's root is found from the package, and build/ is written
       under it.
     - tests/test_cli.py (commands run from another folder).
   * - S4
     - Magic missing from PATH deleted the last good layout.
     - medium
     - The layout stage writes through the same staged outputs.
     - tests/test_layout.py and tests/cases/failing_magic.
   * - R16
     - A crossing mended outside CI could regress while CI stays green.
     - medium
     - The five crossings that failed and were mended (ss_cold_low,
       ss_hot_low, tt_cold_low, ff_hot, ff_hot_low_supply) are corners of
       signoff/integrator.toml. The two that never failed stay in
       signoff/integrator-crossings.toml, run by `make crossings`.
     - `signoff run signoff/integrator.toml` in CI, and the tables of
       "Opamp at the crossing corners".
   * - R17
     - The test command could be run twice in CI.
     - low
     - .ci/run runs `make` and then `make test` once.
     - .ci/run.
   * - S5
     - The opamp was extracted with capacitance only, so series resistance
       in the Miller path, the nulling resistors and the virtual grounds
       was never seen.
     - medium
     - The crossings configuration extracts with wire resistance, and the
       shift of every row is tabled. CI keeps capacitance only because one
       run with resistance exceeds the CI budget.
     - `make crossings`; "Wire resistance in the opamp extraction";
       signoff/pending (plan:parasitics:rc).
   * - S6
     - The trim bench left the gates of the load's bank switches (the a1
       and summing banks) on top-level nets that no source drove, because
       the integrator's own inverters sit inside the cell. Every operating
       point of the bench then fell back to ngspice's transient start, and
       at ss_cold_low one code settled with the nulling node at 412 kV,
       which the bench's operating-point check refused (`signoff run
       signoff/integrator.toml` at commit 10c52fe).
     - medium
     - The bench drives those gates with the code of each run. Every
       operating point of the bench now converges by Newton iteration at
       all ten corners.
     - tests/test_benches_driven.py, which renders every bench and fails on
       a top-level net that reaches transistor gates only.
   * - S7
     - With the hold NOR's pd pfet fed from zn (the norc_source_on_zn
       fault), the supply deck at ff_hot settled with zn at -4.6 kV. The
       operating-point check refused the run, so the logic-level row gave
       no value there and the fault counted as not caught.
     - medium
     - Every bench starts the Miller nodes at vcm. A start for the
       first-stage outputs was tried as well and sent the healthy supply
       deck at code0_cold to outn = 3.9 V, so it was left out.
     - the norc_source_on_zn fault in `signoff run
       signoff/integrator.toml`; tests/test_benches_driven.py (the starting
       guesses of every bench).

10. Wire resistance in CI and the shorter wake-up window
========================================================

With wire resistance in the sign-off, the wake-up window after pd falls was
cut from 1.25 us to about 300 ns, because a wakeup run costs about twice as
long with the long window (118 s against 245 s at tt, extracted with wire
resistance, one `signoff sim` call each on two cores). The change went,
with the specification's row alone, to a review that had no part in it and
tried to break it with written traces and with circuits at tt. Its
findings, and those of the fault runs at the ten corners, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - The real deck drops pd over 0.1 ns from 100 ns, so the release is
       read at 100.05 ns, and with the step at 400 ns the window was
       299.95 ns against a 300 ns guard. Every run, healthy or faulted,
       stopped in the post script and the row was not measured (`signoff
       sim signoff/integrator.toml wakeup` at the ten corners, commit
       c515dc4). The unit tests passed, because their pd fell between two
       samples.
     - high
     - The step is at 410 ns, a window of 309.95 ns. The written traces
       drop pd over the deck's own 0.1 ns edge.
     - tests/test_measure.py (a window 0.5 ns short fails, 0.5 ns long
       passes); the wakeup runs of `signoff run signoff/integrator.toml`.
   * - K2
     - The bands and the currents were read only up to the step. A cell
       whose output common mode creeps out of the band after 400 ns, or
       whose bias current sags to 80% with a 1 us time constant, read 57.6
       and 62.2 ns (written traces), where the 1.25 us window had read its
       end.
     - high
     - The common modes, the currents and the input holds are read to the
       trace's end, 460 ns after release, since the probe step is
       differential. The pd-low operating point is where the cell settles,
       so it must itself lie inside both bands and carry 90% of the bias
       reference, or the run reads the trace's end.
     - tests/test_measure.py (a common-mode shift of 9.1 mV after the step,
       and a settled point 9.25 mV off or at 89% of the bias, fail; 8.9 mV,
       8.75 mV and 91% pass).
   * - K3
     - Input holds that let go 300 to 340 ns after pd passed at 62 ns
       (written traces), and on the circuit, with the hold-delay resistor
       drawn 170 and 180 um long (release 304 and 323 ns after pd), the
       verdict followed the sign of the probe step.
     - medium
     - The hold net is read as one more condition: the input holds count
       as released once hold is below half the supply. A cell whose holds
       let go after 250 ns fails the row by that alone.
     - tests/test_measure.py (holds letting go 330 ns after pd read
       330 ns; holds that never let go read the trace's end); the
       stuck_hold fault.
   * - K4
     - The slope before the step is fitted from 210 to 310 ns after
       release. A release inside that span puts its kick into the fit and
       moves the ramp ratio (1.187 and 0.816 for a healthy integrator with a
       13 mV kick 230 ns after pd, written traces).
     - low
     - No fix. With K3 such a cell reads at least 210 ns, and only one
       whose holds let go between 210 and 250 ns and whose ramp error is
       also cancelled by the kick could pass. The healthy cell settles,
       holds included, 76 to 151 ns after pd at the ten corners.
     - `signoff sim signoff/integrator.toml wakeup` at the ten corners,
       commit 514ef16; no test.
   * - K5
     - settle_ns read 72.7 ns at tt while the input holds let go only
       106.6 ns after pd, because the release kick on the virtual-ground
       common mode (1.75 mV) stays inside the 9 mV band.
     - low
     - The hold condition of K3. The healthy figure at tt is now 106.7 ns.
     - `signoff sim signoff/integrator.toml wakeup` at the ten corners,
       commit 514ef16.
   * - K6
     - Before the hold condition, stuck_hold was caught by the ramp test
       alone, at a ramp ratio of 0.35 to 0.87 against the 0.9 floor, so
       narrowly at ss_cold_low (0.866). A hold switch of higher resistance
       would have let it pass.
     - medium
     - The hold condition of K3 catches the fault at every corner by the
       trace's end, whatever the ramp ratio.
     - The stuck_hold fault in `signoff run signoff/integrator.toml`.
   * - K7
     - With wire resistance, Newton fails from the decks' guesses at most
       corners. Dynamic gmin stepping then overflowed in a res_xhigh_po body
       (openloop at tt under KLU, at tt_cold_low under the default solver),
       which voids the run, and it settled the noise deck at tt_cold_low
       with the sense node at 7.28e13 V (`signoff run
       signoff/integrator.toml --only spec` at commits c515dc4 and b18fce0).
     - high
     - The AC and DC decks go from Newton straight to source stepping
       (`.option gminsteps=0`). The transient decks keep gmin stepping,
       since source stepping failed on the wakeup deck's pd-low point at the
       cold corners. The figures' spread between the two methods is given
       in Wire resistance in the opamp extraction, Section 6.
     - tests/test_solver.py; `signoff run signoff/integrator.toml`.

11. Survivors of the second fault draw
======================================

The review at commit 8685ae7 drew ten mutations of the two device
descriptions (seed 20261221) and ran them at the specification's three
corners. Two survivors left every row passing at physical points. Each is
now a patch and a [[fault]] entry, caught by a measurement of its own
(Testbench checks and the power-down entry, Sections 4.1 and 4.2).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F5
     - tie3n with drain and gate swapped: with bit 3 off the bank node sb3n
       floats at 1.14 to 1.80 V, and with bit 3 on 3.3 to 23.8 uA flow from
       vcm into the trimb3 driver. trim_ugf moved by 0.001 LSB, and no bench
       read the bank nodes or the current into vcm.
     - medium
     - The trim bench reads every off bank node against vcm at all 16 codes
       (bank_error_mv) and the integrator's vcm current. The project row
       bank_levels holds the first to 10 mV; healthy nodes sit at most
       1.13 mV off, the fault 239 to 897 mV.
     - tests/test_trim.py; the tie3n_drain_gate_swapped fault, caught on
       the schematic's item until the integrator is laid out.
   * - F6
     - minvn's drain on nb: pdb loses its pull-down and falls 18.7 to
       26.4 ns after pd rises (0.16 to 0.31 ns healthy), so the bias and the
       output holds' pfets stay on that long. No row read the logic's edges.
     - medium
     - The pdlogic bench reads each logic net's delay after pd rises. The
       project row entry_logic holds the slowest to 5 ns at tt, ss_hot,
       ff_cold and code0_cold; healthy cells read 0.76 to 1.80 ns.
     - tests/test_measure.py; the minvn_drain_on_nb fault.

12. Sizing, part 1: tables, load rule and row models
====================================================

The plan's review of the sizing stage (R18 to R22 of the design review
document) is answered in part here. The tables, the load rule and the row
models then went, with the issue's text alone, to a review that had no part
in them and tried to break them with worked cases at commit 65b20de. The
items of the plan's review are listed first.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - id
     - finding of the plan's review
     - answer in this part
     - covered by
   * - R18
     - One worst-corner margin breaks the supply row and a planted fault.
     - The extraction's shift is recorded per row and per corner in
       cells/opamp/calibration.toml (GBW -16.5% at code15_hot against -42%
       at code0_cold). The search that takes its margins from it is not
       built.
     - test_committed_calibration_covers_every_row_and_corner; the margins
       themselves wait for the search (plan:stage:size).
   * - R19
     - The check runs at the wrong corners with one correction factor.
     - Every row is modelled at each of the ten CI corners with the corner's
       supply, passives and code, the GBW also as the gain at 200 MHz, and
       each corner has its own model error and shift. The openloop bench
       prints its gain at 200 MHz.
     - test_every_ci_corner_is_a_point_with_its_bench_parameters; the
       calibration run of Opamp sizing models, Section 4; the evaluate step
       of `make test`.
   * - R20
     - The common-mode loop through the first-stage loads is not sized.
     - The model solves the common-mode loop (diode as a replica of the
       loads, its branch and the pair's VGS difference) and the CMFB pole,
       and a common mode outside the wake-up band reads the bench's trace
       end. The systematic error is modelled within 1.9 mV of the
       schematic's at the ten corners.
     - test_square_law_mirrors_and_common_mode_error_by_hand,
       test_a_larger_diode_moves_the_common_mode_the_other_way,
       test_a_diode_that_takes_the_whole_tail_fails,
       test_a_common_mode_outside_the_wake_up_band_reads_the_trace_end.
   * - R21
     - The network and sizing iteration scores candidates on a stale load.
     - The record carries the load rule, and network.load_for rebuilds C1,
       R1 and the load for any input capacitance. The iteration is not
       built.
     - test_load_rule_gives_back_the_mapping,
       test_larger_input_capacitance_by_hand.
   * - R22
     - The binding-corner list is today's, and tables keyed per corner cost
       too much.
     - Tables are keyed on process and temperature, six for the ten
       corners, and every row's worst corner is picked over all ten.
     - test_the_ten_ci_corners_need_six_conditions,
       test_worst_picks_the_least_and_the_greatest_in_either_order,
       test_headroom_picks_the_least_in_either_order; the lut step of
       `make test`.

The findings of the review of the change are listed below with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 28 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - `size --evaluate` always exited 0, with one flat allowance per row,
       while the model missed the sign-off by 12 to 48% in GBW.
     - high
     - The calibration file holds each corner's model error and shift, and
       evaluate moves the model by the shift and fails when the sign-off
       lies outside the corner's allowance. CI runs it after the sign-off.
     - test_calibration_allowance_just_inside_and_just_past,
       test_calibration_file_missing_garbled_or_short_fails.
   * - S2
     - The wake-up estimate ignored the common-mode error: with one diode
       finger the common mode stood 58 mV off and wake-up still read
       85.7 ns.
     - high
     - A common mode outside the bench's 1% band reads the trace's end.
     - test_a_common_mode_outside_the_wake_up_band_reads_the_trace_end.
   * - S3
     - The DC gain's error was a ratio of decibels, so 6 dB (a factor of 2)
       read 9.4%.
     - medium
     - The DC gain's error is a difference in dB, sought beyond 1 dB.
     - test_model_error_and_shift_by_hand.
   * - S4
     - The pair's gate-drain capacitance was stamped to o1 in phase, where
       the other half's drain moves against it. Cross-coupled, the phase
       margin at code15_hot moved from 62.46 to 60.69 deg.
     - medium
     - Stamped cross-coupled.
     - The calibration of Opamp sizing models, Section 4 (phase margin
       within 1.9 deg of the schematic at every corner).
   * - S5
     - Widths outside the tables are snapped to the nearest table width
       with only a note: the diode's 1.85 um fingers read 1.7% low in ID/W,
       about 0.8 mV of common mode, and the lvt holds are read as standard
       pfets.
     - medium
     - Not fixed. The notes print with every evaluation, and the common
       mode's model error (1.3 to 1.9 mV) holds the diode's share. The
       search is to draw the diode in the loads' own finger width.
     - Listed under plan:stage:size.
   * - S6
     - Headroom, common mode and the CMFB pole were printed but judged
       against nothing.
     - medium
     - Headroom under 50 mV and a common mode over 2 mV are flagged on
       every evaluation (the committed opamp's common mode is flagged at
       all ten corners, 4.2 to 6.4 mV). The common-mode loop's crossing is
       not computed, so the pole is not judged.
     - The evaluate printout; the crossing is listed under plan:stage:size.
   * - S7
     - An off-grid length was accepted on gm/ID, ID/W and cgg/W alone, and
       the table's gds/W at nfet 5/0.7 um was 4.1% off ngspice.
     - medium
     - gds/W, cdd/W and cm/W are checked too, on and off the grid (all
       grid lengths within 1.3%). The 5/0.7 nfet is now refused at tt_27.
     - tests/test_lut.py checks; the lut step.
   * - S8
     - A garbled network record (a strip without l, a plate of null, lsb
       of 2.7) crashed or was truncated.
     - low
     - Every entry is read through checks that name the key, and counts
       must be whole.
     - test_garbled_record_entries_fail.
   * - S9
     - The ff corners used the ss switch on-resistance, twice ff's.
     - low
     - ss corners use ss, the others tt (17% high at ff, -40 C).
     - Opamp sizing models, Section 2.
   * - S10
     - The values reader ignored the netlist column and overwrote
       duplicates.
     - low
     - The sign-off's modelled rows must be of the layout, the schematic
       run's of the schematic, and a duplicate fails.
     - test_values_file_is_read_and_a_missing_or_garbled_one_fails.
   * - S11
     - Nothing tied the network record to a spec, and vcm was fixed.
     - low
     - The record must be made from the spec named (`--spec`), and vcm is
       the spec's.
     - test_size_evaluate_needs_the_network_record_of_its_spec.
   * - S12
     - The phase margin had no hand calculation, and the abs and least
       picks no test in both orders.
     - low
     - Added.
     - test_phase_margin_against_a_hand_calculation,
       test_common_mode_error_worst_is_the_largest_magnitude,
       test_headroom_picks_the_least_in_either_order.

Calibrating the model found a further gap, outside the review: the tables and
the report ran ngspice without the sign-off's HSPICE behaviour, and the
modelled DC gain stood 1.5 dB under the bench at the ff corners. The tables
are swept with it now (gm/ID tables, Section 2).

13. GBW as the gain-bandwidth product and the loop bench's load
================================================================

The openloop bench read GBW as the last 0 dB crossing, and the loop bench ran
the opamp's strips flat with a summing node that had no DC path. The misses
that this hid, and the mend, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - id
     - finding
     - answer
     - covered by
   * - G1
     - The 0 dB crossing read 258 MHz at ss_hot against 180.7 MHz of
       \|A\| f.
     - gbw reads \|A\| f at 10 MHz. More pair current gives 205.3 MHz.
     - tests/test_openloop.py; the gbw row.
   * - G2
     - Flat nulling strips and a floating summing node overstated the
       code15_hot margin.
     - The loop bench sets the kit's coefficients and draws the summing
       opamp. The margin there is 57.4 deg.
     - tests/test_tempco.py; the phase_margin row.

The bench changes (the tempco command, the summing opamp, the openloop
product) then went, with the specification's rows and the diff alone, to a
review that had no part in them and tried to break them with worked cases
at commit d7a379d. Its findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - finding
     - severity
     - fix
     - covered by
   * - V1
     - The sizing model kept the nulling strip flat (769.7 Ohm at
       code15_hot) where the loop bench draws the kit's 619.8 Ohm.
     - medium
     - The model's loop gain takes the kit's strips, its open-loop rows the
       flat ones, as the benches do.
     - test_the_loop_gain_takes_the_kit_nulling_resistance; the
       calibration of Opamp sizing models, Section 4. The review's own
       case, which asks the flat table for the kit's strip, is a listed
       miss.
   * - V2
     - The model put a1 in series with C4 to ground, 1.123 pF per output at
       code15_hot, where an ngspice AC run of the rendered load read
       1.857 pF up to 10 MHz.
     - medium
     - The model draws the summing node with C4 around a one-pole summing
       opamp and R4.
     - test_summing_node_against_a_hand_calculation,
       test_a1_load_at_code15_hot_against_the_rendered_load. The review's
       own case, which asks a1_series for the held load, is a listed miss.
   * - V3
     - The pending reasons for gbw named 197.7 MHz at code15_hot, and the
       openloop table predated the summing node.
     - medium
     - Both recorded again on the resized opamp.
     - signoff/pending; Testbench checks and the power-down entry,
       Section 6.
   * - V4
     - Strips spelled with an uppercase model, l = 8.75, braces with spaces
       or an inline comment kept their flat model unseen.
     - low
     - Lines are normalised before parsing and the model is matched in any
       case.
     - test_strips_of_every_spelling.
   * - V5
     - A strip in a subcell of the opamp, or an opamp inside a deck's
       subcircuit, got no coefficients and no error.
     - low
     - Both are refused.
     - test_a_strip_inside_a_subcell_is_reached_or_refused,
       test_an_opamp_inside_a_deck_subcircuit_is_reached_or_refused.
   * - V6
     - The command's log check passed lines that the sign-off counts as a
       failed run, and a deck's own .temp could override the corner's.
     - low
     - The sign-off's patterns, and every analysis at the corner's
       temperature.
     - test_logs_that_signoff_counts_as_failed,
       test_a_deck_temperature_over_the_corner_fails.
   * - V7
     - Each side's summing opamp also held the summing node's common mode.
     - low
     - Not taken. With one fully differential summing opamp the loop
       bench's DC point at ff_cold failed source stepping and ran a
       transient op past 10 minutes, so each side keeps its own. The
       review's wakeup runs moved by at most 1.4 ns with it.
     - Listed here; the wakeup and loop rows.
   * - V8
     - The calibration's gbw entries were of the crossing, and a gain that
       never falls through 0 dB also fails the dc_gain row.
     - low
     - The calibration was recorded again. The second is as designed: such
       a gain points at a broken bench or cell.
     - test_committed_calibration_covers_every_row_and_corner;
       test_a_gain_that_never_falls_through_0_db_fails.
