mdac_ota: folded-cascode OTA core
=================================

mdac_ota is the OTA core of the MDAC's amplify phase. It is a fully differential folded cascode with one nfet input
pair and cascoded loads. Its output common mode is set through the port ``cmfb``, which drives the gates of the nfet
sinks. The stage's switched-capacitor CMFB, not built yet, is to drive ``cmfb``. The ota_gain bench drives it
from a continuous common-mode loop of its own. Every bias is mirrored inside from the one current into ``ibias``.

Circuit
-------

The nfet input pair M1/M2 sits on the tail M0. The pfet sources M3/M4 feed the folding nodes fa and fb, and the
pfet cascodes M5/M6 carry the folded current to outn and outp. On the other side of the outputs, the nfet cascodes
M7/M8 sit on the sinks M9/M10, whose gates are the port ``cmfb``.

The diode MB1 takes the current into ``ibias`` and mirrors it to the tail M0 and to MB2 and MB4. MB2 feeds the pfet
diode MB3, which mirrors to the sources M3/M4 and to MB6. MB4 feeds the pfet cascode bias diode MB5 (node vbpc).
MB6 carries twice the bias current into the wide-swing nfet cascode bias, the diode MB7 at the cascodes' current
density on MB8 in triode. The sinks' VDS follows MB8's VDS at every corner.

Mirrors are ratioed by whole fingers of one finger width and one length, and the netlist writes the fingers as
``m``. The kit scales a corner's threshold shift by the instance's ``w``, so a device written as ``w = 3.5 nf = 7``
does not behave like ``w = 0.5 m = 7``. In an ngspice ``.op`` at fs with a 0.5 uA reference (commit 9d676b6), the
tail carried 28 % more current written the first way. The extraction gives each finger a device of its own, as
``m`` does.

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

Sizing
------

``make views`` sizes the core from specs/mdac_sky130.toml and the gm/ID tables that ``make gmid`` builds. It writes
the sizes to cells/mdac_ota.spice, where ``w`` is the width of one finger and ``m`` the number of fingers, and the
stage plan, the bench conditions and the predictions at every corner to views/mdac.predict.toml. The design choices
(gm/ID of each group, the pair's length, the wiring estimates, the saturation margins) are the fields of
``Choices`` in klamdacsizer/sizing/ota.py.

The devices are sized at tt from tables swept at 13 finger widths, each device looked up at its own finger width.
The cascode and source lengths are searched over 1, 2 and 4 um (8 um is searched but refused where a mirror's unit
finger would pass 4 um), and the search takes the smallest gate area that keeps three conditions at every corner of
the tables. The DC gain stays at or above ``ota_gain_min_db`` plus ``gain_margin_db`` of the specification's
``[accuracy]``. Every signal-path device keeps more than ``Choices.min_margin_v`` (50 mV) of VDS − VDSAT. The
amplify-phase loop, at the plan's feedback factor and φ2 load, keeps at least ``Choices.pm_loop_min_deg`` (76°) of
phase margin, where its second pole sits at four times the crossover and the single-pole τ of the settling
prediction is an upper bound.

The sizing stops with an error that names the field when no length holds the gain (with the gain needed, the best
worst-corner gain and the device whose output conductance limits it), when no length holds the phase margin, when
the current that VDD and IBIAS deliver at any corner passes ``[supply] current_budget_ua`` (with each part's share),
or when the tables were swept at another temperature than ``[supply] temp_c``.

.. list-table:: Stage plan and bench conditions, views/mdac.predict.toml
   :header-rows: 1
   :widths: 45 25 30

   * - figure
     - key
     - set by
   * - unit capacitor Cu
     - ``[stage] cu_ff``
     - the Cs whose kT/C noise is ``[noise] sampled_uvrms`` at ``[supply] temp_c``, over 17 units, rounded up
       to whole fF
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
     - the tail and the sources take whole fingers of the bias current, the cascodes the difference
   * - current from VDD and IBIAS at each corner, and its shares
     - ``[ota_gain.CORNER] current_ua``, ``current_signal_ua``, ``current_bias_ua``, ``current_ibias_ua``
     - each mirror at its own VDS
   * - amplify-phase loop: feedback factor, crossover, phase margin
     - ``[ota_gain.CORNER] beta``, ``loop_crossover_hz``, ``pm_loop_deg``
     - the plan's β with this corner's input capacitance, and the bench's load
   * - noise and quantization limit of ENOB
     - ``[stage] enob_limit_bits``, ``quantization_uvrms``, ``full_scale_v``
     - ``[noise] budget_uvrms``, ``[converter] backend_bits`` and Vref, for a full-scale sine

.. list-table:: Devices; w, l and fingers are in cells/mdac_ota.spice
   :header-rows: 1
   :widths: 20 10 30 40

   * - device
     - kind
     - d g s b
     - role
   * - M1, M2
     - nfet
     - fa/fb inp/inn tail vss
     - input pair at ``Choices.gm_id_pair``
   * - M0
     - nfet
     - tail ibias vss vss
     - tail, 2 × ``i_pair_ua``
   * - M3, M4
     - pfet
     - fa/fb vbp vdd vdd
     - sources, ``i_source_ua``
   * - M5, M6
     - pfet
     - outn/outp vbpc fa/fb vdd
     - cascodes, ``i_cascode_ua``
   * - M7, M8
     - nfet
     - outn/outp vbnc na/nb vss
     - cascodes, ``i_cascode_ua``
   * - M9, M10
     - nfet
     - na/nb cmfb vss vss
     - sinks on ``cmfb``
   * - MB1, MB2, MB4
     - nfet
     - ibias/vbp/vbpc ibias vss vss
     - diode and mirrors, ``ibias_ua`` each
   * - MB3
     - pfet
     - vbp vbp vdd vdd
     - diode of the sources
   * - MB5
     - pfet
     - vbpc vbpc vdd vdd
     - pfet cascode bias diode
   * - MB6
     - pfet
     - vbnc vbp vdd vdd
     - nfet cascode bias current, 2 × ``ibias_ua``
   * - MB7
     - nfet
     - vbnc vbnc vbnx vss
     - wide-swing diode
   * - MB8
     - nfet
     - vbnx vbnc vss vss
     - triode device under MB7

ota_gain on the extracted netlist
---------------------------------

The bench benches/ota_gain.sp places the core in unity-gain differential feedback and reads the loop gain with a
double-injection probe. Its conditions ``ibias``, ``cload`` and ``vcm`` are ``[ota_gain.conditions]`` of the
prediction file, and the tests check that the deck and the file agree. The post script
klamdacsizer/post/ota_gain.py voids a run whose output common mode is more than 50 mV from VCM or whose signal-path
devices leave saturation. Otherwise it prints ``vds_margin_v`` and ``pred_err_pct`` against ``[ota_gain.CORNER]``.

The table holds the measured figures of one run. The run is ``signoff run signoff/mdac.toml`` at commit ae05d11,
bench ota_gain on build/signoff/mdac/netlists/mdac_ota.spice, Magic's extraction with wiring resistance and
capacitance (``parasitics = "rc"``), at 3.3 V and 27 °C. Its predictions are ``[ota_gain.CORNER] dc_gain_db``,
``ugf_hz``, ``pm_deg`` and ``current_ua`` of that commit's views/mdac.predict.toml.

.. list-table:: ota_gain, extracted mdac_ota (R/C), commit ae05d11
   :header-rows: 1

   * - corner
     - DC gain dB
     - UGF MHz
     - PM deg
     - current uA
     - vocm V
     - VDS − VDSAT min V
     - pred_err_pct
   * - tt
     - 78.22
     - 7.38
     - 86.5
     - 10.02
     - 1.6472
     - 0.210
     - 7.1
   * - ss
     - 78.41
     - 7.31
     - 86.5
     - 10.01
     - 1.6473
     - 0.217
     - 7.9
   * - ff
     - 77.98
     - 7.45
     - 86.5
     - 10.03
     - 1.6470
     - 0.203
     - 7.0
   * - sf
     - 78.35
     - 7.45
     - 86.4
     - 9.99
     - 1.6468
     - 0.200
     - 7.2
   * - fs
     - 78.07
     - 7.31
     - 86.6
     - 10.05
     - 1.6475
     - 0.211
     - 6.2

The row ota_dc_gain (at least 66 dB) is met at all five corners, with 77.98 dB at ff the worst. The row pred_gain
(at most 20 %) is met, with 7.9 % at ss the worst, where the DC gain is compared in V/V. Each corner's largest part
is the DC gain (6.2 to 7.9 %). The UGF is within 3.2 %, the phase margin within 1.4 % and the current within 1.8 %.
The smallest VDS − VDSAT is on a finger of M3/M4 at four corners, with VDS 0.395 V and VDSAT 0.185 V at tt, and on
a sink finger at fs.

The same command at commit ab1e103, with ``parasitics = "rc"`` and the post script reading a net's R/C pieces as
the net, still with the tables of a single 2 um finger and a linear look-up across VSB, read pred_gain 5.7 to 10.9 %
(10.9 % at ss). The run of the C extraction at commit 9d676b6 read 5.4 to 9.7 %, with the current 3 to 5 % below its
prediction.

The predicted single-ended output swing is ``[ota_gain.CORNER] swing_lo_v`` to ``swing_hi_v``. The residue needs
``[ota_gain.conditions] vcm_v`` ± ``[stage] vref_v`` / 2 at each output.

Second opinions
---------------

Each figure below comes from ngspice on the schematic cells/mdac_ota.spice at tt, at the commit that its row names,
unless the row names the extraction. The decks run alone with ``ngspice -b benches/ota_gain.sp`` and
``ngspice -b benches/ota_openloop.sp`` from a run folder with a ``.spiceinit`` of ``set ngbehavior=hsa``.
tests/test_ota_gain_bench.py runs both decks. It checks the probe's gain against the open-loop gain within 0.5 dB,
and the probe's UGF against the hand calculation within 10 %.

.. list-table:: Second opinions, tt
   :header-rows: 1
   :widths: 40 20 25 15

   * - figure
     - first
     - second
     - difference
   * - DC gain by the probe in unity feedback (benches/ota_gain.sp) against the open-loop gain with 1 TH
       inductors (benches/ota_openloop.sp), commit ae05d11
     - 78.1097 dB
     - 78.1097 dB
     - under 0.001 dB (test: 0.5 dB)
   * - open-loop UGF against the hand calculation gm1 / (2π C), with gm1 = 31.89 uS and C = 635.8 fF of load
       plus 12.9 fF of cgg(M2), commit ae05d11
     - 7.818 MHz
     - 7.823 MHz
     - 0.06 %
   * - DC gain of the sizing's formula against the gm·ro hand calculation from the table
       (tests/test_sizing.py)
     -
     -
     - within 10 %
   * - VDS − VDSAT of M3 from the post script's ``show`` reading (extracted) against VDD − v(fa) and
       ``@m.xm3[vdsat]`` by ``.op`` (schematic), commit 9d676b6
     - 0.3458 − 0.1839 V
     - 3.3 − 2.95399 = 0.3460 V, 0.1839 V
     - 0.2 mV

The probe's UGF on the schematic is 7.60 MHz at commit ae05d11, 3 % below the open-loop figure. The prediction
``[ota_gain.tt] ugf_hz`` carries the sizing's estimates of output and input wiring (``Choices.cout_f`` and
``Choices.cwire_in_f``), which the schematic lacks. The R/C extraction reads 7.38 MHz at tt.

Planted fault ota_pair_quarter
------------------------------

tests/faults/ota_pair_quarter.patch cuts the pair's finger width to a quarter after sizing, in the view writer that
feeds both the netlist and the layout (finding DR12). The predicted gain of the faulted copy is
``[ota_pair_quarter.CORNER] dc_gain_db`` of views/mdac.predict.toml. The measured gain comes from the fault run of
``signoff run signoff/mdac.toml`` at commit ae05d11, on the R/C extraction.

.. list-table:: ota_pair_quarter, DC gain, commit ae05d11
   :header-rows: 1

   * - corner
     - extracted dB
   * - tt
     - 75.52
   * - ss
     - 75.36
   * - ff
     - 75.56
   * - sf
     - 75.67
   * - fs
     - 75.32

The gain falls about 2.7 dB and stays well above the 66 dB row, so ota_dc_gain does not catch the fault. The fault
stands on signoff/pending as a listed miss, and the design is not weakened to catch it. The settling part of the
fault waits for the settling bench.
