Noise bench
===========

The noise bench measures the input-referred noise of the MDAC stage in two parts, each with its own prediction.
The sampled part is the noise charge that the summing nodes keep when the top-plate switches open at the end of
phi1. The amplify part is the noise of the phi2 loop at the residue output, referred to the input by the stage
gain. The spec row input_noise takes their root-sum-square, and pred_noise takes the largest relative error of the
two parts and the total against the prediction file.

The deck benches/noise.sp is rendered from klamdacsizer/benches/templates/noise.sp.j2 with the conditions of
``[noise_bench.conditions]``, and the post script is ``python3 -m klamdacsizer.post.noise``. The deck composes
mdac_ota and mdac_array twice, once as the phi1 sampling network and once as the phi2 loop, and runs in one ngspice
process of about 1.5 s on the schematic and about 30 s on mdac_ota's R/C extraction.

Switches
--------

The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise in ``.noise``, so a 1 pF capacitor behind one reads
about 38 uV instead of 64 uV. The bench therefore holds every on switch as a plain resistor, whose 4kT/R noise
ngspice gets right. The resistance is measured in the same deck at each corner. A kit device of the switch's size
is placed with 1 mV across it at the switch's bias (vcm for the top, sample and feedback switches, vrefp and vrefn
for the DAC switches), and ``alter`` gives each resistor the ratio of that voltage to the device's current before
the noise analyses run. At tt the top and sample transmission gates measure 11.2 kOhm and the DAC switches
23.5 kOhm (vrefp) and 6.6 kOhm (vrefn).

Sampled part
------------

Each summing node is on vcm through its top switch, and every bottom plate of the same side is on its input through
a sample switch. The OTA's inputs stay on the summing nodes, so its gate capacitance counts as it is. The charge that
a summing node keeps when its switch opens is the integral of the current through that switch. A current-controlled
current source copies the current into a bench capacitor cint, so the voltage across cint is the kept charge over
cint. A controlled conductance of 1e-12 S across cint gives it a DC path without noise. Its corner on 1 pF, 0.16 Hz,
lies below the integration's start. At 1e-15 S the node's DC, the copied branch's DC current over the conductance,
made the operating point with the extracted OTA take minutes of gmin stepping, and signoff run timed out.

The differential noise of the two charge nodes is integrated from 1 Hz to 100 GHz, far below and far above the
switches' RC corners of about 10 MHz and 130 MHz. An AC analysis at 1 kHz, with the inputs driven differentially,
gives the gain from the input to the kept charge, which is Cs over cint. The input-referred sampled noise is the
integrated charge noise over that gain. The method needs no value of Cs or of the summing-node parasitic, and it
uses none of the sizing's kT/C code.

The same deck runs the method on a hand case, 1 pF with 10 kOhm, and prints its figure beside sqrt(kT/C) at the
run's temperature.

.. list-table:: Hand case at 27 C, 10 points a decade
   :header-rows: 1

   * - figure
     - value
   * - sqrt(kT/C) of 1 pF
     - 64.374 uV
   * - hand_rc_uvrms
     - 64.300 uV
   * - error
     - −0.115 %

Nearly all of the error is the frequency grid (see Settings below). Stopping the integral at 1 GHz instead of
100 GHz reads −0.5 %. The post script voids a run whose hand case is more than 0.5 % from sqrt(kT/C).

Amplify part
------------

The phi2 loop is composed as in the loopgain bench. The feedback units' bottom plates are on the outputs, the DAC
units are on vrefp and vrefn at code 8, each through its switch's resistance, and 1 TOhm gives each summing node its
DC. The load is the back-end capacitance and the CMFB sense capacitor. The differential output noise is integrated
from the lowest bin of the ENOB record, 48.8 Hz, to 100 GHz, so the OTA's flicker noise is carried. The amplify part
is that output noise over the stage gain of 8.5.

The post script voids a run whose output common mode, in either network, is more than 50 mV from VCM, or whose
phi2 OTA has a signal-path device out of saturation.

Settings
--------

Each ``.noise`` runs at 10 points a decade. ngspice integrates the density between points as a power of the
frequency, which is exact where the density is flat or falls as 1/f or 1/f^2, so the error comes from the corners
alone and falls with the square of the points a decade. The rows need the figures to about 0.1 % of the 120 uV
bound, and the hand case must stay well inside its 0.5 % void limit.

Both OTAs of the deck run open loop at DC. From ngspice's zero start, each of the deck's six operating points needed
about a minute of gmin stepping with mdac_ota's R/C extraction, and the extracted bench took 6 to 7 minutes a corner.
The deck now starts the four OTA outputs at vcm with ``.nodeset``, and Newton converges at once to the same point.

``make -C studies/noise_settings`` runs the committed deck on mdac_ota's R/C extraction and the schematic of
mdac_array at tt (commit 94ee8fd, one ngspice process each, four at a time), beside tighter runs of the same deck.

.. list-table:: Noise bench settings, tt, extracted OTA, errors from the run at 40 points a decade
   :header-rows: 1

   * - run
     - wall s
     - gmin steppings
     - hand case (uV)
     - phi1 (uV)
     - phi2 (uV)
   * - committed, 10 points a decade, outputs started at vcm
     - 29.5
     - 0
     - 64.300 (−0.103 %)
     - 85.619 (−0.103 %)
     - 67.522 (−0.092 %)
   * - 20 points a decade
     - 45.8
     - 0
     - 64.353 (−0.021 %)
     - 85.690 (−0.021 %)
     - 67.572 (−0.019 %)
   * - 40 points a decade
     - 79.9
     - 0
     - 64.366
     - 85.708
     - 67.585
   * - 10 points a decade, no ``.nodeset``
     - 410.6
     - 6
     - 64.300
     - 85.619
     - 67.522 (−0.093 %)
   * - committed, extracted resistors without noise (``noisy=0``)
     - 26.9
     - 0
     - 64.300
     - 85.612 (−0.112 %)
     - 67.354 (−0.341 %)

The operating-point start moves no figure by more than 0.001 %. The wiring resistors of the extracted OTA stay
in the bench with their noise, which is 0.009 % of the sampled part and 0.25 % of the amplify part. They cost no
time, since each point's time goes into the complex solve of the extracted network, not into its noise sources.

Figures
-------

.. list-table:: Figures printed by the deck and the post script
   :header-rows: 1

   * - figure
     - unit
     - meaning
   * - phi1_uvrms
     - uV
     - sampled part, differential, input-referred
   * - phi2_uvrms
     - uV
     - amplify part, differential output over the stage gain
   * - input_uvrms
     - uV
     - root-sum-square of the two parts (spec row input_noise, at most 120 uV)
   * - hand_rc_uvrms
     - uV
     - hand case by the sampled part's method
   * - phi1_predicted_uvrms, phi2_predicted_uvrms, input_predicted_uvrms
     - uV
     - figures of ``[noise_bench.CORNER]``
   * - pred_err_pct
     - %
     - largest abs(measured − predicted) / abs(predicted) of the three (spec row pred_noise, at most 20 %)

The prediction of the sampled part is the sizing's ktc_uvrms, and that of the amplify part is the root-sum-square of
the OTA's thermal and flicker parts and the phi2 switches' part.

Results
-------

``signoff sim signoff/mdac.toml noise --schematic --corner tt,ss,ff,sf,fs`` on the cells of commit 94ee8fd, 27 C.

.. list-table:: Schematic
   :header-rows: 1

   * - corner
     - phi1 (uV)
     - predicted
     - phi2 (uV)
     - predicted
     - input (uV)
     - predicted
     - pred_err_pct
   * - tt
     - 85.14
     - 84.93
     - 67.07
     - 66.54
     - 108.38
     - 107.89
     - 0.80
   * - ss
     - 85.12
     - 84.93
     - 67.24
     - 66.66
     - 108.48
     - 107.97
     - 0.87
   * - ff
     - 85.15
     - 84.93
     - 66.94
     - 66.41
     - 108.31
     - 107.81
     - 0.80
   * - sf
     - 85.13
     - 84.93
     - 66.96
     - 66.22
     - 108.31
     - 107.69
     - 1.12
   * - fs
     - 85.14
     - 84.93
     - 67.21
     - 66.56
     - 108.47
     - 107.91
     - 0.98

Without ``--schematic`` the same command takes mdac_ota's R/C extraction beside the schematic of mdac_array, as
signoff run does for the rows' items while mdac_array has no layout. The predictions are those of the table above.

.. list-table:: Extracted mdac_ota, schematic mdac_array, commit 94ee8fd
   :header-rows: 1

   * - corner
     - phi1 (uV)
     - phi2 (uV)
     - input (uV)
     - pred_err_pct
   * - tt
     - 85.62
     - 67.52
     - 109.04
     - 1.48
   * - ss
     - 85.61
     - 67.68
     - 109.13
     - 1.52
   * - ff
     - 85.63
     - 67.41
     - 108.98
     - 1.51
   * - sf
     - 85.62
     - 67.42
     - 108.97
     - 1.82
   * - fs
     - 85.62
     - 67.65
     - 109.12
     - 1.63

The gain from the input to the kept charge gives Cs = 1219.9 fF a side, and the sampled part then implies a
summing-node capacitance of about 84 fF, against the 80 fF the sizing predicts with its wiring allowance.

Reference noise
---------------

The bench holds vrefp and vrefn as ideal sources. With white noise on vrefp − vrefn, the stage keeps input_noise
within 120 uV at every code while the density stays below 44.5 nV/√Hz, the least of the ``.noise`` check below
over the five corners. The hand calculation, which counts the loop's pole alone, allows 48.7 to 49.0 nV/√Hz.
Noise common to both references does not count.

Path to the residue
~~~~~~~~~~~~~~~~~~~

The references reach the residue only in phi2, through the 15 DAC units. At thermometer code k, k units of the
p side are on vrefp and the other 15 − k on vrefn, and the n side has them the other way round. The differential
residue therefore holds (k − 7.5)(vrefp − vrefn) beside 8.5 Vid, and noise that moves both references together
moves both sides alike and drops out. Noise on vrefp − vrefn reaches the input with the weight |k − 7.5| / 8.5.
The weight is 15/17 at the end codes 0 and 15 and 1/17 at codes 7 and 8, so the end codes set the limit.

Hand calculation
~~~~~~~~~~~~~~~~

The loop passes the DAC units' charge through the same pole as the input's, at its crossover f_c, whose noise
bandwidth is (π/2) f_c. A white density e_ref on vrefp − vrefn reaches the input at an end code as

v_ref = (15/17) e_ref sqrt(π f_c / 2)

and the stage keeps its bound while v_ref² + v_stage² ≤ (120 uV)², with v_stage the stage's own total.

.. list-table:: Hand limit on e_ref at the end codes, schematic
   :header-rows: 1

   * - corner
     - v_stage (uV)
     - f_c (kHz)
     - noise bandwidth (MHz)
     - room for v_ref (uV)
     - e_ref (nV/√Hz)
   * - tt
     - 108.38
     - 903.4
     - 1.419
     - 51.51
     - 49.01
   * - ss
     - 108.48
     - 897.7
     - 1.410
     - 51.30
     - 48.96
   * - ff
     - 108.31
     - 919.9
     - 1.445
     - 51.66
     - 48.71
   * - sf
     - 108.31
     - 911.7
     - 1.432
     - 51.66
     - 48.93
   * - fs
     - 108.47
     - 900.1
     - 1.414
     - 51.33
     - 48.92

v_stage is the input figure of Results above (commit 94ee8fd). f_c is the crossover that the loopgain bench
measured on the schematic, doc/predictions.rst (commit abbddf4 with changes).

Check
~~~~~

``make -C studies/reference_noise CORNERS="tt ss ff sf fs" PROCESSES=2`` runs the committed noise deck at codes 0, 8
and 15, each without and with white noise on vrefp − vrefn, one ngspice process a run. A resistor alone on its node
gives the density as a voltage, and two noiseless controlled sources put half of it on each reference in opposite
phase. The resistor is 143.7 kOhm for 48.8 nV/√Hz at 27 C. The reference part is the root of the difference of the
squares of the two runs' amplify parts. The study divides it by the weight and the density to give the noise
bandwidth, and scales the density to the total of 120 uV.

.. list-table:: Reference noise at 48.8 nV/√Hz, code 15, cells and noise deck of commit 5edb61e, 27 C
   :header-rows: 1

   * - corner
     - amplify part (uV)
     - reference part (uV)
     - input total (uV)
     - noise bandwidth (MHz)
     - limit (nV/√Hz)
   * - tt
     - 67.07
     - 55.68
     - 121.85
     - 1.672
     - 45.15
   * - ss
     - 67.25
     - 54.66
     - 121.47
     - 1.612
     - 45.80
   * - ff
     - 66.94
     - 56.70
     - 122.25
     - 1.734
     - 44.47
   * - sf
     - 66.96
     - 55.99
     - 121.93
     - 1.691
     - 45.03
   * - fs
     - 67.21
     - 55.26
     - 121.74
     - 1.647
     - 45.32

Code 0 gives the same figures as code 15 to the last digit. At code 8 the reference part is 3.68 uV at tt, 1/15.1 of
that of the end codes, where the weights give 1/15.

The check's noise bandwidth is 14 to 20 % above the hand's. With the amplify part's integral stopped at 10 MHz
(``STOP=1e7``, tt), the check reads 1.344 MHz, and one pole at 903.4 kHz gives f_c atan(10 MHz / f_c) =
1.338 MHz. The excess therefore lies above 10 MHz, beyond the loop's pole. That fits the capacitive path from the
DAC units through the summing nodes and the feedback units straight to the outputs, which the loop no longer holds
down there and which ends only at the corner of the DAC switches. The check integrates to 100 GHz, as the bench
does for the stage's own noise, so 44.5 nV/√Hz holds for a reference whose noise is white that far. A reference
whose noise is filtered off below about 10 MHz may have the hand's 49 nV/√Hz.

Fault ktc_factor_dropped
------------------------

tests/faults/ktc_factor_dropped.patch drops the differential factor 2 from the sampled noise that the sizing
predicts and carries the prediction file that ``make views`` writes under it. No cell changes. On the patched copy,
the noise bench measures the same figures as above, and pred_noise fails at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - phi1 predicted (uV)
     - phi1 error
     - pred_err_pct
   * - tt
     - 60.06
     - +41.9 %
     - 41.88
   * - ss
     - 60.06
     - +41.9 %
     - 41.86
   * - ff
     - 60.05
     - +41.9 %
     - 41.91
   * - sf
     - 60.05
     - +41.9 %
     - 41.88
   * - fs
     - 60.06
     - +41.9 %
     - 41.88

The table is from ``signoff sim`` on a patched copy with the bench of commit a682370 at 20 points a decade. In
signoff run the fault runs the noise bench on mdac_ota's extraction, and the noise rows' items fail under the patch.
The whole CI run of commit 9000a4a caught it so.

trnoise
-------

The trnoise deck checks that a transient noise source at the OTA input carries the loop's noise. It holds the phi2
loop of the amplify part with a constant input and one trnoise source, white and 1/f, in series with the OTA's
positive input. The deck benches/trnoise.sp is rendered from klamdacsizer/benches/templates/trnoise.sp.j2 with the
conditions of ``[trnoise.conditions]``, and the post script is ``python3 -m klamdacsizer.post.trnoise``. One run
takes about 1.5 minutes on one thread.

The deck first runs ``.noise`` of the loop's devices with the source as the input, from 1 Hz to 1 GHz at 20 points
a decade. The input-referred density at 1 kHz and 1 MHz fixes the white density and the 1/f coefficient at the
sizing's exponent of 0.89, and ``alter`` gives the source these corrected figures. A white sample of rms a every
step has the one-sided density 2 a^2 step, and a 1/f^alpha sequence of amplitude b has 2 b^2 step
(2 pi f step)^-alpha. The fitted density follows the loop's input-referred noise within 0.5 % from 1 kHz to
10 MHz. One transient of 1.01 ms at a 10 ns noise step follows with the devices' own noise absent, and the deck
prints the rms of the differential output over the last 1 ms after its mean is removed. trnoise draws new values
on every run, so the deck holds one transient, and signoff fixes the seed.

.. list-table:: Source at tt
   :header-rows: 1

   * - figure
     - sizing
     - from .noise
   * - white density at the OTA input
     - 47.95 nV/sqrt(Hz)
     - 50.68 nV/sqrt(Hz)
   * - 1/f density at 1 Hz
     - 5.19 uV/sqrt(Hz)
     - 5.38 uV/sqrt(Hz)

The sizing's white density leaves out the cascodes and the tail, which the loop's ``.noise`` carries. Its
integrated amplify part still agrees within 1.1 %, because the loop's noise bandwidth is a little narrower than the
sizing's single pole.

Common mode
~~~~~~~~~~~

The bench-side common-mode loop sets cmfb for the operating point only. The control section then holds cmfb at its
``.op`` value for the ``.noise`` and the transient. A controlled source on cmfb that follows the outputs with a gain
of 1000 V/V (or 100 V/V) couples each step of the output common mode back onto the outputs through the 72 fF sense
capacitors, more than the 500 fF load holds down. That loop is unstable at high frequency, and the transient
stopped on a time step too small at the source, with gear integration as well. A resistor-capacitor filter on the
source would add a second pole to a loop of gain 1000 around the outputs' integrating pole, and its corner would
need tuning for stability. The static case needs no moving common-mode loop, since the differential noise does not
pass through it, and the hold keeps ``.noise`` and the transient on the same circuit. The outputs stay at 1.6493 V
with cmfb held at 1.0518 V at tt.

Record and expected error
~~~~~~~~~~~~~~~~~~~~~~~~~

Removing the mean of a record of length T takes 1 - sinc^2(pi f T) of each frequency, so the deck weights the
``.noise`` output density by that factor before it integrates. The statistical error of the rms of one record is
0.5 sqrt(integral of S^2 df / (T (integral of S df)^2)) for the weighted output density S. It is 1.44 % (one
sigma) at tt for T = 1 ms, where the loop's output bandwidth is about 1 MHz and the 1/f part is 16 % of the power.

trnoise joins its samples by straight lines, which takes sinc^4(pi f step) of the source's density. The deck
prints source_out_uvrms, the fitted source through the loop's gain with that roll-off, which is 1.5 % under the
``.noise`` figure at a 10 ns step (3 % at 50 ns). Eight 1 ms records of a trnoise source through a 1 MHz RC
filter in one run read the white part 1.3 % under its setting on average over four runs (from −3.0 % to +0.4 % a
run), and the 1/f part 4.4 % under over three. With the 1/f part at 16 % of the power, the transient is therefore
expected about 3 % under ``.noise``. The post script
voids a run whose difference is more than 8 % in either direction, or whose output common mode is more than 50 mV
from VCM.

Results
~~~~~~~

``signoff sim SCRATCH.toml trnoise --schematic --corner C``, with SCRATCH.toml a copy of signoff/mdac.toml that
holds the trnoise bench entry, on the schematic of commit 8d2121e with the trnoise changes uncommitted, seed 1,
27 C.

.. list-table:: Output noise over the 1 ms record
   :header-rows: 1

   * - corner
     - .noise (uV)
     - source through the loop (uV)
     - transient (uV)
     - trnoise_err_pct
     - one sigma
   * - tt
     - 562.66
     - 554.11
     - 546.82
     - −2.82
     - 1.44 %
   * - ss
     - 564.14
     - 555.48
     - 543.28
     - −3.70
     - 1.45 %
   * - ff
     - 561.53
     - 553.07
     - 552.58
     - −1.59
     - 1.43 %
   * - sf
     - 561.67
     - 553.18
     - 549.66
     - −2.14
     - 1.44 %
   * - fs
     - 563.79
     - 555.16
     - 538.87
     - −4.42
     - 1.44 %

The same deck run in ngspice at tt without signoff's header read −3.9 %, −2.4 % and −4.3 % with seeds 1, 2 and 3.
The recorded tt run is tests/cases/trnoise, which tests/test_trnoise.py reads.
