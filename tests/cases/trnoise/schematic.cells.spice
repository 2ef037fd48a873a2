* The cells of bench trnoise
* mdac_ota
.subckt mdac_ota inp inn outp outn cmfb ibias vdd vss
XM1 fa inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=2.200 l=2.000 m=8
XM2 fb inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=2.200 l=2.000 m=8
XM0 tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.610 l=8.000 m=16
XM3 fa vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.660 l=8.000 m=21
XM4 fb vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.660 l=8.000 m=21
XM5 outn vbpc fa vdd sky130_fd_pr__pfet_g5v0d10v5 w=3.440 l=1.000 m=3
XM6 outp vbpc fb vdd sky130_fd_pr__pfet_g5v0d10v5 w=3.440 l=1.000 m=3
XM7 outn vbnc na vss sky130_fd_pr__nfet_g5v0d10v5 w=2.080 l=1.000 m=2
XM8 outp vbnc nb vss sky130_fd_pr__nfet_g5v0d10v5 w=2.080 l=1.000 m=2
XM9 na cmfb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.830 l=8.000 m=2
XM10 nb cmfb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.830 l=8.000 m=2
XMB1 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.610 l=8.000 m=2
XMB2 vbp ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.610 l=8.000 m=2
XMB3 vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.660 l=8.000 m=2
XMB4 vbpc ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.610 l=8.000 m=2
XMB5 vbpc vbpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.780 l=8.000 m=1
XMB6 vbnc vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.660 l=8.000 m=4
XMB7 vbnc vbnc vbnx vss sky130_fd_pr__nfet_g5v0d10v5 w=1.280 l=1.000 m=1
XMB8 vbnx vbnc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.720 l=8.000 m=1
.ends mdac_ota

* mdac_array
.subckt mdac_array topp topn bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bpf1 bpf2 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bnf1 bnf2 vss
XCp1 topp bp1 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCp2 topp bp2 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCp3 topp bp3 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCp4 topp bp4 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCp5 topp bp5 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCp6 topp bp6 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCp7 topp bp7 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCp8 topp bp8 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCp9 topp bp9 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCp10 topp bp10 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCp11 topp bp11 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCp12 topp bp12 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCp13 topp bp13 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCp14 topp bp14 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCp15 topp bp15 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCpf1 topp bpf1 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCpf2 topp bpf2 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCn1 topn bn1 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCn2 topn bn2 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCn3 topn bn3 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCn4 topn bn4 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCn5 topn bn5 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCn6 topn bn6 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCn7 topn bn7 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCn8 topn bn8 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCn9 topn bn9 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCn10 topn bn10 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCn11 topn bn11 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCn12 topn bn12 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCn13 topn bn13 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCn14 topn bn14 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCn15 topn bn15 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCnf1 topn bnf1 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XCnf2 topn bnf2 sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XD1 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XD2 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XD3 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XD4 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XD5 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XD6 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XD7 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XD8 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XD9 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XD10 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XD11 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XD12 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XD13 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XD14 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XD15 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XD16 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XD17 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XD18 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XD19 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XD20 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XD21 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XD22 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XD23 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XD24 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XD25 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XD26 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XD27 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XD28 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XD29 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
XD30 vss vss sky130_fd_pr__cap_mim_m3_1 w=5.84 l=5.84
.ends mdac_array
