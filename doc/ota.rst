mdac_ota: folded-cascode OTA core
=================================

mdac_ota is the OTA core of the MDAC's amplify phase. It is a fully differential folded cascode with one nfet input
pair and cascoded loads. Its output common mode is set through the port ``cmfb``, which drives the gates of the nfet
sinks. In mdac_stage the switched-capacitor CMFB drives ``cmfb`` (doc/stage.rst). The ota_gain bench drives it from
a continuous common-mode loop of its own. Every bias is mirrored inside from the one current into ``ibias``.

Circuit
-------

The nfet input pair M1/M2 sits on the tail M0. The pfet sources M3/M4 feed the folding nodes fa and fb, and the
pfet cascodes M5/M6 carry the folded current to outn and outp. On the other side of the outputs, the nfet cascodes
M7/M8 sit on the sinks M9/M10, whose gates are the port ``cmfb``.

The diode MB1 takes the current into ``ibias`` and mirrors it to the tail M0 and to MB2 and MB4. MB2 feeds the pfet
diode MB3, which mirrors to the sources M3/M4 and to MB6. MB4 feeds the pfet cascode bias diode MB5 (node vbpc).
MB6 carries twice the bias current into the wide-swing nfet cascode bias, the diode MB7 at the cascodes' current
density on MB8 in triode. The sinks' VDS follows MB8's VDS at every corner.

Mirrors are ratioed by whole fingers of one finger width and one length. MB1 has two fingers, so each mirror finger
carries half the bias current, 0.25 uA, and the reference can be interleaved with the tail it sets. The tail has 16
fingers (4 uA) and each source 21 (5.25 uA), which leaves each cascode branch 3.25 uA.

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - function
   * - inp, inn
     - input
     - differential input, the gates of M1 and M2
   * - outp, outn
     - output
     - differential output
   * - cmfb
     - input
     - gates of the sinks M9/M10; a higher voltage pulls both outputs down
   * - ibias
     - input
     - bias current into the diode MB1, ``[ota_gain.conditions] ibias_ua`` of views/mdac.predict.toml
   * - vdd, vss
     - supply
     - 3.3 V and ground; the bodies of the pfets and nfets

.. list-table:: Devices, from cells/mdac_ota.spice at commit cfbf3f5
   :header-rows: 1
   :widths: 13 8 27 16 8 28

   * - device
     - kind
     - d g s b
     - w um × fingers
     - l um
     - role
   * - M1, M2
     - nfet
     - fa/fb inp/inn tail vss
     - 2.20 × 8
     - 2
     - input pair at ``Choices.gm_id_pair``, ``i_pair_ua``
   * - M0
     - nfet
     - tail ibias vss vss
     - 0.61 × 16
     - 8
     - tail, 2 × ``i_pair_ua``
   * - M3, M4
     - pfet
     - fa/fb vbp vdd vdd
     - 1.66 × 21
     - 8
     - sources, ``i_source_ua``
   * - M5, M6
     - pfet
     - outn/outp vbpc fa/fb vdd
     - 3.44 × 3
     - 1
     - cascodes, ``i_cascode_ua``
   * - M7, M8
     - nfet
     - outn/outp vbnc na/nb vss
     - 2.08 × 2
     - 1
     - cascodes, ``i_cascode_ua``
   * - M9, M10
     - nfet
     - na/nb cmfb vss vss
     - 3.83 × 2
     - 8
     - sinks on ``cmfb``, ``i_cascode_ua``
   * - MB1, MB2, MB4
     - nfet
     - ibias/vbp/vbpc ibias vss vss
     - 0.61 × 2
     - 8
     - reference diode and mirrors, ``ibias_ua`` each
   * - MB3
     - pfet
     - vbp vbp vdd vdd
     - 1.66 × 2
     - 8
     - diode of the sources
   * - MB5
     - pfet
     - vbpc vbpc vdd vdd
     - 0.78 × 1
     - 8
     - pfet cascode bias diode
   * - MB6
     - pfet
     - vbnc vbp vdd vdd
     - 1.66 × 4
     - 8
     - nfet cascode bias current, 2 × ``ibias_ua``
   * - MB7
     - nfet
     - vbnc vbnc vbnx vss
     - 1.28 × 1
     - 1
     - wide-swing diode
   * - MB8
     - nfet
     - vbnx vbnc vss vss
     - 0.72 × 1
     - 8
     - triode device under MB7

Fingers
~~~~~~~

The netlist writes each finger as an instance of its own with ``m = 1``, named after its device and numbered from
1, so M1 is XM1_1 to XM1_8. A device of one finger keeps its name. The kit draws the threshold mismatch of delvto
once an instance and divides it by the square root of ``mult``, which ngspice's ``m`` does not set. A device
written as ``m = 8`` was eight copies of one draw with one finger's sigma, 2.83 times the sigma of the laid-out
pair. Written a finger an instance, each finger has its own draw, as in the layout. LVS merges parallel fingers, so
the drawn fingers still match the schematic's instances, and the extraction gives each finger a device of its own
as well. The kit also scales a corner's threshold shift by the instance's ``w``, so a device written as
``w = 3.5 nf = 7`` does not behave like seven fingers of ``w = 0.5``. In an ngspice ``.op`` at fs with a 0.5 uA
reference (commit 9d676b6), the tail carried 28 % more current written the first way.

tests/test_netlist.py holds 200 pairs of nfet_g5v0d10v5, each side 8 fingers of 2.2 um by 2 um as a diode at 5 uA,
in one ngspice ``.op`` with the kit's tt_mm section and seed 1. The kit's term gives sigma(ΔVGS) = √2 · 8.2 mV·um /
√(W L N). The test passes when the 200 samples' sigma lies within the chi-square bounds of 99.9 %, 0.838 to 1.168
times that figure. The same pair written as one instance with ``m = 8`` must fall outside them.

.. list-table:: sigma(ΔVGS) of the test's 200 pairs at tt_mm, commit 25429f0
   :header-rows: 1

   * - writing
     - sigma mV
     - over the kit's figure
   * - the kit's term for 8 fingers
     - 1.955
     - 1
   * - 8 instances (the cells' writing)
     - 1.752
     - 0.896
   * - one instance, ``m = 8``
     - 5.141
     - 2.63

The ota_gain, loopgain and noise benches at tt on the schematic print the same figures written either way, and the
current bench's total moves from 19.04475 to 19.04479 uA. These runs are
``signoff sim signoff/mdac.toml BENCH --schematic --corner tt`` at commit 5edb61e and at commit ab049d8.

Sizing
------

``make views`` sizes the core from specs/mdac_sky130.toml, the gm/ID tables and the noise tables that ``make gmid``
builds. It writes the sizes to cells/mdac_ota.spice, where ``w`` is the width of one finger and each finger is an
instance, and the stage plan, the bench conditions and the predictions at every corner to views/mdac.predict.toml.
The design choices are the fields of ``Choices`` in klamdacsizer/sizing/ota.py, and the search bounds and
operating-point guesses are the fields of ``Search``.

.. list-table:: Design choices, ``Choices`` in klamdacsizer/sizing/ota.py
   :header-rows: 1
   :widths: 22 12 66

   * - field
     - value
     - reason
   * - ``gm_id_pair``
     - 18
     - moderate inversion, near the top of the thick-oxide table
   * - ``l_pair``
     - 2 um
     - the pair's flicker noise goes as 1 / (W L), and 2 um gives four times the area of a 1 um pair at the same
       gm/ID for about 25 fF more on the summing node
   * - ``gm_id_cas``
     - 14
     - cascodes M5 to M8
   * - ``gm_id_src``
     - 7
     - sources, sinks, tail and mirrors in strong inversion. Their thermal noise at the input goes as their gm over
       gm1 and the sinks' flicker as its square. A lower gm/ID would take more VDSAT than the swing to 0.65 V
       leaves the sinks.
   * - ``fold_ratio``
     - 1.3
     - source current over tail current, 21 / 16 fingers. While the pair is fully steered a cascode keeps
       (r − 1) / (r − 1/2) of its current, 38 % here. A higher ratio costs current and sink noise in proportion.
   * - ``ibias_ua``
     - 0.5 uA
     - current into ``ibias``
   * - ``ref_fingers``
     - 2
     - fingers of MB1, so that each mirror finger carries ``ibias_ua`` / 2
   * - ``matched_fingers``
     - 2
     - fewest fingers of a device matched to another (sources, sinks, cascodes), for interleaving
   * - ``nbias_fingers``
     - 2
     - MB6 carries this many times ``ibias_ua``
   * - ``sat_margin_v``
     - 0.1 V
     - VDS − VDSAT that the bias gives each source and sink at tt
   * - ``min_margin_v``
     - 0.05 V
     - VDS − VDSAT that every signal-path device keeps at every corner
   * - ``gbw_margin``
     - 1.3
     - GBW over the settling target at tt
   * - ``cout_f``
     - 10 fF
     - output wiring a side before layout. The extraction of the core found about 5 fF, doubled for the stage's
       routing to the array and the back end
   * - ``cwire_in_f``
     - 10 fF
     - wiring at each input before layout
   * - ``swing_drop_db``
     - 6 dB
     - drop of the gain from its peak that bounds the predicted output range
   * - ``pm_loop_min_deg``
     - 76°
     - phase margin of the φ2 loop at every corner. At 76° the second pole is at four times the crossover and the
       closed-loop poles are real, so the single-pole τ of the settling prediction is an upper bound.

The devices are sized at tt from tables swept at 13 finger widths, each device looked up at its own finger width.
The pair's current and width follow from the GBW that the settling needs at its own input capacitance, which the
sizing iterates. The tail and source currents are then rounded up to whole fingers of 0.25 uA. The cascode and
source lengths are each searched over 1, 2, 4 and 8 um, and the search takes the smallest gate area that passes
every check of the table below at every corner of the tables. A length whose mirror finger would be narrower than
the kit's 0.42 um or wider than 4 um is refused. At gm/ID 7 and 0.25 uA a finger only 8 um gives the nfet mirror
finger the kit's width (0.61 um, against 0.31 um at 4 um), so the sources, sinks, tail and mirrors are 8 um long.
The cascodes take 1 um, the smallest gate area (980 um²), which passes every check.

.. list-table:: Sizing checks and the predicted worst corner, views/mdac.predict.toml at commit cfbf3f5
   :header-rows: 1
   :widths: 18 40 24 18

   * - check
     - limit at every corner
     - predicted worst
     - error names
   * - saturation
     - VDS − VDSAT of every signal-path device above ``Choices.min_margin_v`` (50 mV)
     - 93 mV at sf
     - ``Choices.min_margin_v``
   * - gain
     - DC gain at least ``ota_gain_min_db`` plus ``gain_margin_db`` of ``[accuracy]`` (72 dB)
     - 75.59 dB at ff
     - ``accuracy.ota_gain_min_db``
   * - gain at the output extremes
     - differential gain with the outputs at VCM − Vref/2 and VCM + Vref/2 (0.65 V and 2.65 V) at least
       ``ota_gain_min_db`` (66 dB)
     - 68.19 dB at ff
     - ``accuracy.ota_gain_min_db``
   * - phase margin
     - φ2 loop at least ``Choices.pm_loop_min_deg`` (76°)
     - 89.55° at sf
     - ``Choices.pm_loop_min_deg``
   * - OTA noise
     - OTA thermal and flicker noise at the stage input within the OTA's share of the budget (83.37 uV)
     - 66.09 uV at fs
     - ``noise.budget_uvrms``
   * - current
     - current from VDD and IBIAS at most ``[supply] current_budget_ua`` (25 uA)
     - 12.82 uA at fs
     - ``supply.current_budget_ua``

When no trial passes every check, the checks are applied in the order of the table, each to the trials that passed
the ones before, and the sizing stops with a ``SizingError`` at the first that none of them passes. Its ``limit``
names the field and its ``best`` holds the best figure that the search reached. The gain error names the device
whose output conductance limits the gain. The error for the gain at the output extremes gives each side's gain at
the low and the high end. The noise error gives the quietest OTA's thermal and flicker parts. The current error
gives each part's share. Before the search, the sizing stops when the tables were swept at another temperature than
``[supply] temp_c`` or end below ``[supply] vdd_v``, when ``[noise] sampled_uvrms`` and the switches' share leave
nothing of the budget for the OTA, and when a noise table is missing, cannot be read or was swept at another
temperature.

When the OTA noise is the first check that no trial passes, the sizing raises the unit capacitor above the plan's in
whole fF. A larger unit lowers the kT/C noise, and its larger φ2 load lowers the OTA's thermal noise, while the gm1
that the settling needs into that load, and with it the OTA's branch currents, grows. Each unit is sized with every
check of the table, the current before the noise, and the noise check holds the total of the predicted kT/C part,
the OTA's part and the switches' share to ``[noise] budget_uvrms``. The unit is doubled until the total is met or
another check fails, and then bisected to the least unit that passes, up to ``Search.unit_capacitor_max_f`` (1 pF).
The array, the CMFB capacitors and the switches follow the unit, and ``[noise] ktc_uvrms`` and ``ota_uvrms`` then
hold the largest predicted kT/C part and what it leaves the OTA. When no unit passes, the error gives the quietest
total found with the OTA inside the current budget, or over it where none is inside, with its parts, its unit and
the OTA's current.

.. list-table:: Stage plan and bench conditions, views/mdac.predict.toml
   :header-rows: 1
   :widths: 45 25 30

   * - figure
     - key
     - set by
   * - unit capacitor Cu (72 fF)
     - ``[stage] cu_ff``
     - the Cs whose sampled noise 2kT (Cs + Cp) / Cs² is ``[noise] sampled_uvrms`` (85 uV) at ``[supply] temp_c``,
       with the plan's Cp estimate of 80 fF, over 17 units, rounded up to whole fF
   * - sampling capacitance Cs a side (17 units)
     - ``[stage] cs_ff``
     - 17 Cu
   * - feedback capacitance Cf a side
     - ``[stage] cf_ff``
     - 2 Cu
   * - OTA input capacitance Cp
     - ``[stage] cp_ff``
     - the pair's cgg and ``Choices.cwire_in_f``
   * - feedback factor β
     - Cf / (Cs + Cp)
     - from the three keys above
   * - time constant allowed after slewing
     - ``[stage] tau_us``
     - 0.8 φ2 over the number of time constants that ``settling_error_pct_fs`` needs
   * - GBW target
     - ``[stage] gbw_target_hz``
     - 1 / (2π β τ), times ``Choices.gbw_margin``
   * - ota_gain bench load a side
     - ``[ota_gain.conditions] cload_ff``
     - back end, one unit for the CMFB, and (1 − β) Cf for the feedback capacitor
   * - bias current
     - ``[ota_gain.conditions] ibias_ua``
     - ``Choices.ibias_ua``
   * - currents of a pair device, a source, a cascode
     - ``[ota] i_pair_ua``, ``i_source_ua``, ``i_cascode_ua``
     - the tail and the sources take whole fingers of ``ibias_ua`` / 2, the cascodes the difference
   * - current from VDD and IBIAS at each corner, and its shares
     - ``[ota_gain.CORNER] current_ua``, ``current_signal_ua``, ``current_bias_ua``, ``current_ibias_ua``
     - each mirror at its own VDS
   * - amplify-phase loop: feedback factor, crossover, phase margin
     - ``[ota_gain.CORNER] beta``, ``loop_crossover_hz``, ``pm_loop_deg``
     - the plan's β with this corner's input capacitance, and the bench's load
   * - output range and gain at the output extremes
     - ``[ota_gain.CORNER] swing_lo_v``, ``swing_hi_v``, ``gain_peak_vv``, ``gain_extreme_db``,
       ``gain_side_lo_vv``, ``gain_side_hi_vv``
     - the output-range section below
   * - noise budget and its shares
     - ``[noise] budget_uvrms``, ``ktc_uvrms``, ``switch_uvrms``, ``ota_uvrms``, ``lowest_bin_hz``
     - the noise section below
   * - predicted noise at each corner
     - ``[noise.CORNER]``
     - the noise section below
   * - noise and quantization limit of ENOB
     - ``[stage] enob_limit_bits``, ``quantization_uvrms``, ``full_scale_v``
     - ``[noise] budget_uvrms``, ``[converter] backend_bits`` and Vref, for a full-scale sine

Output range
------------

A residue of ±Vref places each output at VCM ± Vref/2, 0.65 V and 2.65 V. The sizing predicts the differential gain
with the outputs at VCM ± x, each side's cascodes at their own VDS and the folding and sink nodes held by them. The
gain's peak is sought over eight offsets. The output range ``swing_lo_v`` to ``swing_hi_v`` is where the gain stays
within ``Choices.swing_drop_db`` (6 dB) of that peak, found by bisection. The gain at x = Vref/2 is
``gain_extreme_db``, with each side's part in ``gain_side_lo_vv`` and ``gain_side_hi_vv``. A cascode with less than
0.1 V of VDS lies outside the tables and gives its side no gain.

The predicted 6 dB range ends 53 to 68 mV inside 0.65 V and 2.65 V, so at the extremes the gain has fallen 7.4 to
7.8 dB from its peak, which is at VCM. It is still above the 66 dB that the check holds there. The low side, where
the nfet cascode runs out of VDS, is the weaker one. A side's gain gm1 Rout is 66.5 to 67.7 dB at 0.65 V and 69.1
to 70.0 dB at 2.65 V.

The measured figures below come from ngspice on the schematic cells/mdac_ota.spice of the sizing that commit
cfbf3f5 holds, with a copy of benches/ota_openloop.sp that takes a DC differential offset to move the outputs
apart. These runs were made in a scratch folder outside CI, and their decks are not committed.

.. list-table:: Gain over the output range, schematic open loop, measured (predicted), commit cfbf3f5
   :header-rows: 1

   * - corner
     - gain at VCM dB
     - gain at 0.65 / 2.65 V dB
     - 6 dB range V
   * - tt
     - 77.04 (76.02)
     - 68.91 (68.41)
     - 0.730 to 2.570 (0.710 to 2.590)
   * - ss
     - 77.62 (76.56)
     - 69.24 (68.71)
     - 0.736 to 2.564 (0.718 to 2.582)
   * - ff
     - 76.54 (75.59)
     - 68.63 (68.19)
     - 0.724 to 2.576 (0.703 to 2.597)
   * - sf
     - 77.08 (76.07)
     - 69.00 (68.42)
     - 0.728 to 2.572 (0.711 to 2.589)
   * - fs
     - 76.82 (75.90)
     - 68.69 (68.45)
     - 0.731 to 2.569 (0.705 to 2.595)

The prediction is 0.9 to 1.1 dB low at VCM and 0.2 to 0.6 dB low at the extremes. The measured 6 dB range is 17 to
26 mV narrower at each end than the predicted one.

Noise
-----

The stage's noise budget ``[noise] budget_uvrms`` (120 uV at the stage input) is split in root-sum-square parts.
The sampled kT/C noise takes ``[noise] sampled_uvrms`` (85 uV) and the φ2 switches ``NoiseChoices.switch_uvrms``
(15 uV) of klamdacsizer/sizing/noise.py. The OTA's share is what is left, √(120² − 85² − 15²) = 83.37 uV
(``[noise] ota_uvrms``).

klamdacsizer/sizing/noise.py predicts the OTA's φ2 noise from the pair M1/M2, the sources M3/M4 and the sinks
M9/M10. Each device's drain noise over gm1², both sides, is the OTA's differential input noise. The closed loop
passes it at 1/β up to the loop's crossover, and the stage gain G = 8.5 refers it to the stage input. The thermal
part is integrated over the loop's single pole, and the flicker part, as f^−ef, under the same pole from the
record's lowest bin (``[noise] lowest_bin_hz``, 48.8 Hz, the conversion rate over 4096) to 10⁴ crossovers. The
cascodes are left out, since the sources and sinks degenerate them, and so are the tail and the bias, whose noise is
common mode.

The thermal part works out to 2kT F / (β G² C_L), where C_L is the φ2 load a side and F is the sum of γ gm / gm1
over the pair, sources and sinks, with γ the thermal factor. It does not fall with more pair current, since a larger
gm1 raises the crossover in the same proportion. It falls only with a larger load, a larger β or a smaller F. The
kit's nfet has a high thermal factor. Looked up in the noise tables at the operating points that the sizing of
commit cfbf3f5 predicts at tt, γ is 1.04 on the pair, 1.32 on the sinks and 0.56 on the pfet sources, for F = 2.41
with C_L = 710 fF. The sources and sinks therefore run at gm/ID 7, which keeps their gm at 1.0 and 0.61 of gm1.

.. list-table:: Predicted noise at the stage input, uV rms, ``[noise.CORNER]`` at commit cfbf3f5
   :header-rows: 1

   * - corner
     - OTA thermal
     - OTA flicker
     - OTA
     - kT/C
     - switches
     - total
   * - tt
     - 59.38
     - 28.88
     - 66.03
     - 84.93
     - 8.21
     - 107.89
   * - ss
     - 59.30
     - 29.15
     - 66.08
     - 84.93
     - 8.79
     - 107.97
   * - ff
     - 59.41
     - 28.65
     - 65.96
     - 84.93
     - 7.72
     - 107.81
   * - sf
     - 58.81
     - 29.19
     - 65.66
     - 84.93
     - 8.58
     - 107.69
   * - fs
     - 59.51
     - 28.74
     - 66.09
     - 84.93
     - 7.92
     - 107.91

The kT/C figure carries each corner's input capacitance, and the switches' figure the on-resistance of the
stage's sized switches (``switch_ron_ohm``).

Noise tables
~~~~~~~~~~~~

The thermal factor and the flicker coefficient come from noise tables that ``make gmid`` builds with
``python -m klamdacsizer.gmid.noise`` (klamdacsizer/gmid/noise.py) next to the gm/ID tables, one for each device and
corner. Each point is an ngspice ``.noise`` of one device of one 2 um finger, at 8 lengths from 0.5 to 8 um, 5 drain
voltages from 0.3 to 2.5 V and 41 gate voltages from 0.5 to 2.5 V, with the drain current's spectrum read from 1 Hz
to 10 MHz at one point a decade. The spectrum is fitted as a white part plus a part in 1/f^ef, and a fit that misses
any point by more than 5 % stops the build. Only saturated points (VDS − VDSAT of at least 50 mV) are kept, because
the kit's nfet reads negative thermal noise in triode. The table holds the thermal factor γ = S_id / (4kT gm) and
the flicker coefficient S_vg f^ef W L. The kit's flicker exponent ef is 0.89 for the nfet and 0.88 for the pfet. A
missing or garbled noise table stops the sizing.

ota_gain on the extracted netlist
---------------------------------

The bench benches/ota_gain.sp places the core in unity-gain differential feedback and reads the loop gain with a
double-injection probe. Its conditions ``ibias``, ``cload`` and ``vcm`` are ``[ota_gain.conditions]`` of the
prediction file, and the tests check that the deck and the file agree. The post script
klamdacsizer/post/ota_gain.py voids a run whose output common mode is more than 50 mV from VCM or whose signal-path
devices leave saturation. Otherwise it prints ``vds_margin_v`` and ``pred_err_pct`` against ``[ota_gain.CORNER]``.
Its VDS − VDSAT reading was checked against an ngspice ``.op`` of the schematic at commit 9d676b6 within 0.2 mV.

The table holds the measured figures of one run for each corner, ``make views`` and then
``signoff sim signoff/mdac.toml ota_gain --corner CORNER`` at commit cfbf3f5, on Magic's extraction of
build/gds/mdac_ota.gds with wiring resistance and capacitance (``parasitics = "rc"``), at 3.3 V and 27 °C. Its
predictions are ``[ota_gain.CORNER] dc_gain_db``, ``ugf_hz``, ``pm_deg`` and ``current_ua`` of that commit's
views/mdac.predict.toml.

.. list-table:: ota_gain, extracted mdac_ota (R/C), commit cfbf3f5
   :header-rows: 1

   * - corner
     - DC gain dB (predicted)
     - UGF MHz
     - PM deg
     - current uA
     - vocm V
     - VDS − VDSAT min V
     - pred_err_pct
   * - tt
     - 76.51 (76.02)
     - 6.98
     - 84.0
     - 12.74
     - 1.6475
     - 0.101
     - 5.8
   * - ss
     - 77.11 (76.56)
     - 6.95
     - 84.0
     - 12.74
     - 1.6476
     - 0.106
     - 6.6
   * - ff
     - 75.99 (75.59)
     - 7.02
     - 84.1
     - 12.74
     - 1.6474
     - 0.096
     - 4.7
   * - sf
     - 76.56 (76.07)
     - 7.01
     - 83.9
     - 12.72
     - 1.6473
     - 0.092
     - 5.8
   * - fs
     - 76.28 (75.90)
     - 6.95
     - 84.2
     - 12.76
     - 1.6477
     - 0.090
     - 4.4

The row ota_dc_gain (at least 66 dB) is met at all five corners, with 75.99 dB at ff the worst. The row pred_gain
(at most 20 %) is met, with 6.6 % at ss the worst, where the DC gain is compared in V/V. Each corner's largest part
is the DC gain, which the extraction reads 0.37 to 0.56 dB above the prediction. The UGF is within 2.7 %, the phase
margin within 2.8 % and the current within 0.45 %, all three below the prediction. The smallest VDS − VDSAT is on a
sink finger at tt, ff and fs, with VDS 0.322 V and VDSAT 0.222 V at tt, and on a source finger at ss and sf.

Second opinions
---------------

The decks run alone with ``ngspice -b benches/ota_gain.sp`` and ``ngspice -b benches/ota_openloop.sp`` from a run
folder with a ``.spiceinit`` of ``set ngbehavior=hsa``. tests/test_ota_gain_bench.py runs both decks on the
schematic. It checks the probe's gain against the open-loop gain with 1 TH inductors within 0.5 dB, and the probe's
UGF against the hand calculation gm1 / (2π C) within 10 %, with C the load plus cgg of M2 and cdd of M6 and M8. The
test passes at commit cfbf3f5.

The figures below come from ngspice on the schematic at tt, from the sizing that commit cfbf3f5 holds. These runs
were made in a scratch folder outside CI. The noise run places the core in a φ2 loop with ideal capacitors (Cu of
72 fF, a load of 510 fF plus Cu a side) and reads ``.noise`` from 48.8 Hz, referred to the stage input.
tests/test_noise.py pins the sizing's tt noise to the recorded thermal and flicker figures within 5 % and 10 %.

.. list-table:: Second opinions on the schematic, tt, commit cfbf3f5
   :header-rows: 1
   :widths: 46 18 18 18

   * - figure
     - ngspice
     - prediction
     - difference
   * - operating point, every node against ``operating_point`` of the sizing
     -
     -
     - within 5 mV
   * - operating point, every branch current
     -
     -
     - within 0.2 %
   * - current from VDD and IBIAS
     - 12.81 uA
     - 12.79 uA
     - 0.02 uA
   * - OTA noise at the stage input, total
     - 66.02 uV
     - 66.03 uV
     - 0.01 uV
   * - OTA thermal noise
     - 59.80 uV
     - 59.38 uV
     - 0.42 uV
   * - OTA flicker noise
     - 27.99 uV
     - 28.88 uV
     - 0.89 uV
   * - pair M1/M2, thermal / flicker
     - 40.2 / 25.9 uV
     - 39.0 / 26.8 uV
     -
   * - sources M3/M4, thermal / flicker
     - 28.0 / 3.5 uV
     - 28.7 / 3.6 uV
     -
   * - sinks M9/M10, thermal / flicker
     - 34.1 / 9.8 uV
     - 34.4 / 10.2 uV
     -

The measured thermal figure holds 3.8 uV from the cascodes, which the prediction leaves out. The same noise run on
the core of commit ae05d11 read 99.0 uV against 98.9 uV predicted.

Planted fault ota_pair_quarter
------------------------------

tests/faults/ota_pair_quarter.patch cuts the pair's finger width to a quarter after sizing, in the view writer that
feeds both the netlist and the layout (finding DR12). The predicted figures of the faulted copy are
``[ota_pair_quarter.CORNER]`` of views/mdac.predict.toml.

.. list-table:: ota_pair_quarter, predicted, views/mdac.predict.toml at commit cfbf3f5
   :header-rows: 1

   * - corner
     - DC gain dB
     - gain at 0.65 / 2.65 V dB
   * - tt
     - 73.32
     - 65.72
   * - ss
     - 73.64
     - 65.81
   * - ff
     - 73.07
     - 65.68
   * - sf
     - 73.35
     - 65.68
   * - fs
     - 73.18
     - 65.77

The predicted DC gain falls 2.5 to 2.9 dB and stays well above the 66 dB row, so ota_dc_gain does not catch the
fault. The gain at the output extremes falls below 66 dB, but no sign-off row measures it. The fault's extracted
run has not been repeated on this core. On the core of commit ae05d11 the fault run of
``signoff run signoff/mdac.toml`` read 75.32 to 75.67 dB on the R/C extraction. The fault stands on signoff/pending
as a listed miss, and the design is not weakened to catch it. Its settling part, ota_pair_quarter_settling, is not
judged yet and stands on signoff/pending as well.
