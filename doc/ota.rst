# mdac_ota: folded-cascode OTA core of the MDAC

Sized by `make views` from specs/mdac_sky130.toml and the gm/ID tables of `make gmid` (tt tables).
Netlist: cells/mdac_ota.spice. Predictions: views/mdac.predict.toml. Layout: build/gds/mdac_ota.gds (not committed).
Figures below: commit 9d676b6, this machine, 3.3 V, 27 °C.

## Circuit

- nfet input pair M1/M2 on tail M0; pfet sources M3/M4 feed the folding nodes fa/fb.
- pfet cascodes M5/M6 to outn/outp; nfet cascodes M7/M8 on sinks M9/M10, whose gates are the port `cmfb`.
- One bias input: 0.5 uA into `ibias`. MB1 (diode) mirrors to M0, MB2 and MB4.
- MB2 feeds the pfet diode MB3, which mirrors to M3/M4 and MB6.
- MB4 feeds the pfet cascode bias diode MB5 (vbpc).
- MB6 (1 uA) feeds the wide-swing nfet cascode bias: MB7 (diode, the cascodes' current density) on MB8 (triode).
  The sinks' VDS follows MB8's VDS at every corner.
- Mirrors are ratioed by whole fingers of one width and length; the netlist writes fingers as `m`.
  The kit scales a corner's threshold shift by the instance's w: with `w = 3.5 nf = 7` the tail carried +28 % at fs
  against `w = 0.5 m = 7` (ngspice .op, fs, 0.5 uA reference). The extraction gives one device a finger, as `m` does.

## Stage plan (tool's numbers; architecture section 1)

| figure | value |
|---|---|
| Cu (kT/C, 100 uV of the 120 uV budget, 27 °C) | 49 fF |
| Cs a side (17 units) | 833 fF |
| Cf a side | 98 fF |
| OTA input capacitance Cp (pair cgg + 10 fF wiring) | 24.8 fF |
| beta = Cf / (Cs + Cp) | 0.114 |
| tau allowed after slewing (0.8 x 2.2 us / ln 1000) | 0.255 us |
| GBW target with 1.3 margin | 7.11 MHz |
| ota_gain bench load a side (back end 500 fF, CMFB 49 fF, Cf in series) | 635.8 fF |

## Devices (w a finger, um)

| device | kind | d g s b | w | l | fingers | role |
|---|---|---|---|---|---|---|
| M1, M2 | nfet | fa/fb inp/inn tail vss | 1.99 | 1.00 | 4 | pair, gm/ID 18 |
| M0 | nfet | tail ibias vss vss | 0.50 | 2.00 | 7 | tail, 3.5 uA |
| M3, M4 | pfet | fa/fb vbp vdd vdd | 1.32 | 2.00 | 8 | sources, 4.0 uA |
| M5, M6 | pfet | outn/outp vbpc fa/fb vdd | 2.69 | 1.00 | 3 | cascodes, 2.25 uA |
| M7, M8 | nfet | outn/outp vbnc na/nb vss | 3.36 | 1.00 | 1 | cascodes, 2.25 uA |
| M9, M10 | nfet | na/nb cmfb vss vss | 2.26 | 2.00 | 1 | sinks on cmfb |
| MB1, MB2, MB4 | nfet | | 0.50 | 2.00 | 1 | mirror, 0.5 uA each |
| MB3 | pfet | vbp vbp vdd vdd | 1.32 | 2.00 | 1 | diode |
| MB5 | pfet | vbpc vbpc vdd vdd | 0.82 | 8.00 | 1 | cascode bias diode |
| MB6 | pfet | vbnc vbp vdd vdd | 1.32 | 2.00 | 2 | 1.0 uA |
| MB7 | nfet | vbnc vbnc vbnx vss | 1.49 | 1.00 | 1 | wide-swing diode |
| MB8 | nfet | vbnx vbnc vss vss | 0.63 | 8.00 | 1 | triode, about 0.36 V |

The search over cascode and source lengths (1, 2, 4, 8 um) takes the smallest gate area that keeps 72 dB
(66 dB plus the 6 dB margin of the specification) and 50 mV of VDS − VDSAT at every corner of the tables:
cascodes 1 um, sources and sinks 2 um.

## ota_gain: predicted against the extracted netlist

Run: `signoff run signoff/mdac.toml` (bench ota_gain on build/signoff/mdac/netlists/mdac_ota.spice, Magic's
extraction with wiring capacitance), commit 9d676b6. Predicted: views/mdac.predict.toml.

| corner | DC gain dB (pred) | UGF MHz (pred) | PM deg (pred) | current uA (pred) | vocm V | VDS − VDSAT min V | pred_err_pct |
|---|---|---|---|---|---|---|---|
| tt | 78.31 (77.68) | 7.54 (7.21) | 86.4 (87.6) | 10.16 (10.5) | 1.6471 | 0.162 | 7.6 |
| ss | 78.40 (77.59) | 7.47 (7.24) | 86.4 (87.5) | 10.14 (10.5) | 1.6473 | 0.165 | 9.7 |
| ff | 78.18 (77.79) | 7.60 (7.21) | 86.5 (87.6) | 10.18 (10.5) | 1.6470 | 0.160 | 5.4 |
| sf | 78.36 (77.96) | 7.60 (7.20) | 86.4 (87.6) | 10.13 (10.5) | 1.6468 | 0.153 | 5.5 |
| fs | 78.23 (77.55) | 7.47 (7.34) | 86.5 (87.6) | 10.20 (10.5) | 1.6475 | 0.171 | 8.1 |

- ota_dc_gain (≥ 66 dB): met at all five corners, 78.18 dB worst (ff).
- pred_gain (≤ 20 %): met, 9.7 % worst (ss, the DC gain in V/V).
- The smallest VDS − VDSAT is on a finger of M3/M4 (VDS 0.346 V, VDSAT 0.184 V at tt).
- Predicted output swing (single-ended, tt): 0.46 V to 2.80 V; the residue needs 0.65 V to 2.65 V at Vref = 2 V.

## Second opinions (schematic, tt, ngspice by hand on cells/mdac_ota.spice, commit 9d676b6)

| figure | first | second | difference |
|---|---|---|---|
| DC gain: probe in unity feedback (benches/ota_gain.sp) against open loop with 1 TH inductors (benches/ota_openloop.sp) | 78.3139 dB | 78.3139 dB | < 0.001 dB (test: 0.5 dB) |
| UGF open loop against gm1 / (2 pi C) by hand, gm1 32.48 uS, C = 635.8 fF + cgg(M2) 14.8 fF | 7.94 MHz | 7.95 MHz | 0.1 % |
| DC gain of the sizing's formula against the gm.ro hand calculation from the table (tests/test_sizing.py) | | | within 10 % |
| VDS − VDSAT of M3 from the post script's `show` reading (extracted, tt) against VDD − v(fa) and @m.xm3[vdsat] by .op (schematic, tt) | 0.3458 − 0.1839 V | 3.3 − 2.95399 = 0.3460 V, 0.1839 V | 0.2 mV |

The probe's UGF (7.69 MHz on the schematic) is 3 % below the open-loop figure; the prediction (7.21 MHz) carries 30 fF of
output and 10 fF of input wiring that the schematic lacks; the extraction reads 7.54 MHz at tt.

## Planted fault ota_pair_quarter (DR12)

The pair's finger width cut to a quarter after sizing (tests/faults/ota_pair_quarter.patch).

| corner | predicted dB | extracted dB (fault run of signoff, commit 9d676b6) |
|---|---|---|
| tt | 75.54 | 75.85 |
| ss | 75.42 | 75.66 |
| ff | 75.69 | 75.95 |
| sf | 75.74 | 75.91 |
| fs | 75.45 | 75.73 |

The gain falls 2.5 dB, well above the 66 dB row: the fault is not caught by ota_dc_gain and stays on signoff/pending
as a listed miss. The design is not weakened to catch it; the settling part waits for the settling bench.
