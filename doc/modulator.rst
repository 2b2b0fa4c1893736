.. ------------------------------------------------------------------------------
.. modulator.rst : NTF, loop and SNDR of the modulator stages
.. ------------------------------------------------------------------------------

=================================
Modulator synthesis: method
=================================

The modulator stages turn the [modulator] section of a spec into an NTF, a
scaled continuous-time CIFF loop and an SNDR figure. The loop is single-loop,
4th order, with a 4-level quantizer (levels -3, -1, 1, 3), OSR 16, an
out-of-band gain of 2, an NRZ DAC and one clock of excess-loop-delay
compensation by a direct path. Every figure below comes from specs/paper.toml,
the case of the CT modulator reference (640 MS/s, 20 MHz band), and from the
stage named beside it. A stage runs as
``vireo-sizer STAGE SPEC`` (STAGE is ntf, loop or
snr) and writes its record to ``build/ntf.json``, ``build/loop.json`` or
``build/snr.json``.

1. NTF synthesis
================

The method is that of Schreier and Temes, Understanding Delta-Sigma Data
Converters, Section 4.3.1 for the zeros, and of the Delta-Sigma Toolbox
documentation of synthesizeNTF for the poles. The code was written from those
descriptions.

The zeros are placed on the unit circle at the in-band frequencies that
minimise the integral of the squared zero polynomial over the band. These are
the roots of the Legendre polynomial of the order, scaled to the band edge
pi/OSR. For order 4 they sit at 0.340 and 0.861 of the band edge. The poles
are those of a digital Butterworth high-pass filter, and its corner is
bisected until the largest gain on the unit circle equals H_inf. The NTF is
monic, so NTF(inf) = 1. H_inf must exceed 1 and stay below the peak gain of the
FIR NTF with the same zeros, and the order must lie between 1 and 8.

The table below gives the paper case (stage ntf).

==================  ==================================
figure              value
==================  ==================================
zeros               exp(+-j 0.06676), exp(+-j 0.16908)
poles               0.5885 +- j 0.1318, 0.7233 +- j 0.3910
max gain            2.000000000
in-band power gain  4.402e-7
==================  ==================================

2. DT simulation
================

The loop is simulated in its DT form, y = u + L1 (v - u) with
L1(z) = 1 - 1/NTF(z), which gives V = U + NTF E with a unity STF. Each
amplitude is run with four start phases spread over half a turn, after a
settling time of 1/16 of the record, and the SNDR of the four records is
combined from their mean noise power. A run is unstable when the quantizer
input exceeds ten times the no-overload range. A run is in range when the
quantizer input never leaves +-4, the no-overload range of the quantizer.

The MSA is the largest swept amplitude whose runs, and the runs of every
smaller amplitude, are in range. The snr stage reports two peaks. The
in-range peak (peak_sndr_db) is the largest SNDR at or below the MSA. The
stable peak (stable_peak_sndr_db) is the largest SNDR of every stable run, in
range or not. The ideal figure of about 70 dB in Systematic design of a
low-power, wideband, multi-bit continuous-time delta-sigma modulator, Section
2.2.4, is compared with the in-range peak. Past the MSA the loop is at the
edge of stability and the figure depends on the record length. The run at
-2.5 dBFS, for example, is stable with 4096 points and unstable with 16384.

3. SNDR function
================

Every SNDR of the project is measured by ``vireo_sizer.modulator.sndr.measure``.
The record length must be a power of two that puts the band edge N/(2 OSR) on
a bin. The tone must be coherent, on an odd bin, and low enough that its third
harmonic stays in band (3 k + 1 no higher than the band-edge bin). The record
is Hann-windowed with the periodic window, so a coherent tone fills exactly
bins k-1 to k+1, which form the signal. The noise is the sum of the in-band
bins from bin 2 to the band edge without the signal bins. Bins 0 and 1 hold DC
and its main lobe.

A tone that is off its bin leaks into bins k+-2 and k+-3. The function
refuses the record when those bins lie more than 10 dB above the floor of
bins k+-4 to k+-8, or when the largest in-band bin is not the tone.

The tone bins are listed below.

=======  =========  ==============  ===================
points   tone bin   band-edge bin   third harmonic bin
=======  =========  ==============  ===================
4096     37         128             111
16384    149        512             447
=======  =========  ==============  ===================

4. Linear model
===============

At -6 dBFS the simulated SNDR is compared with the linear model, the tone
power against step^2/12 (step 2) times the in-band integral of \|NTF\|^2 divided
by pi. The two must agree within 1 dB, so a factor of 2 in noise power is
caught.

5. SNDR results
===============

The figures below come from ``vireo-sizer snr specs/paper.toml`` with its
default record and with ``--points 16384``, run at commit 7202aea. The CT row
is the scaled CT loop of Section 6, simulated at the MSA with the same SNDR
function.

==========================  ============  =============
figure                      4096 points   16384 points
==========================  ============  =============
in-range peak SNDR          69.34 dB      70.37 dB
at                          -6.0 dBFS     -5.0 dBFS
stable peak SNDR            72.97 dB      72.37 dB
at                          -2.5 dBFS     -3.0 dBFS
MSA                         -5.0 dBFS     -5.0 dBFS
SNDR at -6 dBFS             69.34 dB      69.13 dB
linear model at -6 dBFS     68.87 dB      68.87 dB
CT loop at the MSA          70.09 dB      70.45 dB
==========================  ============  =============

The reference gives about 70 dB for the ideal loop, which the in-range peak
meets within 0.7 dB at both lengths.

6. CT loop with ELD
===================

Time is normalised to the clock. The quantizer samples y at t = n Ts and the
DAC holds v[n] over [(n+1) Ts, (n+2) Ts), so the direct path a0 adds a0 v[n-1]
at sample n. The state equations are the ones below, with d the DAC output.

.. code-block:: text

    x1' = b1 u - c1 d - g1 x2
    x2' = c2 x1
    x3' = c3 x2 - g2 x4
    x4' = c4 x3
    y   = a1 x1 + a2 x2 + a3 x3 + a4 x4 - a0 d

The fit holds b1 and c1 to c4 at 1 and sets g1 c2 and g2 c4 to the squares of
the zero frequencies, because the resonators' poles at +-j w map to exp(+-j w)
on sampling. The weights a0 to a4 are then the least-squares solution (exact to
rounding) that makes the sampled NRZ pulse response equal the impulse response
of L1. The pulse response is computed by exact discretisation with the matrix
exponential.

The pulse-response check is independent of the fit. It integrates the state
equations with scipy's DOP853 solver (rtol 1e-11, atol 1e-13), piecewise over
[0, Ts), [Ts, 2Ts) and [2Ts, 63 Ts], samples at n Ts for n = 0 to 63, adds the
direct path and compares the result with the impulse response of L1. The
largest error must be below 1e-6 of the largest sample. On the paper case the
loop stage prints pulse_error = 1.447e-11, the larger of the errors of the
fitted and the scaled loop. Flipping the sign of any one of a0 to a4 gives
an error of 0.07 to 0.93 of the largest sample.

7. Swing scaling
================

The allowed differential peak swing is 2 (1.62/2 - 0.2) = 1.22 V at the
lowest supply (headroom 0.2 V per side). Every state is scaled so that its
peak, for a sine at the MSA simulated with 16 sub-steps per clock and four
start phases, is 0.8 of that swing, 0.976 V. One quantizer unit is 0.305 V,
which places the no-overload range of +-4 units on the allowed swing. The
input and the DAC share this scale, so b1 = c1 after scaling and a0 is
unchanged. The sine enters the CT simulation exactly through the augmented
matrix exponential.

The table below compares the scaled loop from the loop stage with Table 1 of
the reference. The comparison is printed and
never gated, because the reference's scaling target is not stated.

============  ===========  =========
coefficient   vireo-sizer  Table 1
============  ===========  =========
a0            1.3433       1.34
a1            1.7951       4.25
a2            1.4968       4.92
a3            0.9054       3.39
a4            0.6627       2.76
b1            0.9496       0.40
c1            0.9496       0.40
c2            0.5577       0.40
c3            0.4639       0.40
c4            0.1228       0.10
g1            0.0080       0.11
g2            0.2329       0.29
R1            31.64 kOhm   10.93 kOhm
C1            0.052 pF     1.78 pF
============  ===========  =========

The direct path a0 does not depend on the scaling, and it matches the
reference. Note that g1 c2 of Table 1 is 0.044, which puts the first
resonator at 0.21 rad per clock, beyond the band edge of 0.196. The optimised
zero at 0.0668 needs g1 c2 = 0.0045.

8. First integrator estimate
============================

R1 is the largest resistor that keeps the MSA tone (0.515 V differential
peak on the paper case) 68 dB above the in-band thermal noise of the two
input resistors, 8 k T R1 fB, at 300.15 K. The 68 dB are the 62 dB target
plus 6 dB. C1 = 1/(c1 R1 fs) follows from the scaled c1. The reference's own
pair gives 1/(R1 C1 fs) = 0.080, a much smaller first-integrator swing than
the 0.8 of the allowed swing used here, and its formula for R1 did not survive
extraction.
