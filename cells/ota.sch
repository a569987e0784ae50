v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -520 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=ibias}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=pd}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=pd_b}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vdda}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=vssa}
T {Folded cascode OTA, NMOS input} -400 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNdio l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vssa}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
T {4u/2u: 10 uA reference, two 5 uA units} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 0 0 0 {name=MNtail l=2u w=32u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 360 30 0 1 {name=l6 lab=vssa}
C {lab_pin.sym} 320 0 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 360 0 0 1 {name=l8 lab=vssa}
T {32u/2u: 16 units, 80 uA, so the pair's gm is 2.7 times the current sources'} 430 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 0 0 0 {name=MNsp l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l9 lab=vbpc}
C {lab_pin.sym} 700 30 0 1 {name=l10 lab=vssa}
C {lab_pin.sym} 660 0 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 700 0 0 1 {name=l12 lab=vssa}
T {2u/2u: 5 uA for vbp and vbpc} 770 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -440 0 0 {name=MPdio l=3u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -470 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 700 -410 0 1 {name=l14 lab=vbp}
C {lab_pin.sym} 660 -440 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 700 -440 0 1 {name=l16 lab=vdda}
T {3u/3u: one of the thirteen MPtop fingers} 770 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 -220 0 0 {name=Rbp w=0.5e-6 l=77e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -250 0 1 {name=l17 lab=vbp}
C {lab_pin.sym} 1020 -190 0 1 {name=l18 lab=vbpc}
T {40k: MPtop 0.08 V above Vdsat at ss, hot, so MPcas2 holds 2.1 V out} 1110 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -440 0 0 {name=MPsn l=3u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -470 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 1380 -410 0 1 {name=l20 lab=vbnc}
C {lab_pin.sym} 1340 -440 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 1380 -440 0 1 {name=l22 lab=vdda}
T {3u/3u: 5 uA for vbnc} 1450 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 -220 0 0 {name=Rbn w=0.5e-6 l=154e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 -250 0 1 {name=l23 lab=vbnc}
C {lab_pin.sym} 1360 -190 0 1 {name=l24 lab=nbd}
T {80k: MNbot about 0.1 V above Vdsat} 1450 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 0 0 0 {name=MNrep l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 1 {name=l25 lab=nbd}
C {lab_pin.sym} 1380 30 0 1 {name=l26 lab=vssa}
C {lab_pin.sym} 1340 0 0 0 {name=l27 lab=nbd}
C {lab_pin.sym} 1380 0 0 1 {name=l28 lab=vssa}
T {1u/2u: a quarter of MNbot's W/L} 1450 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 0 0 0 {name=MNin1 l=0.6u w=96u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 -30 0 1 {name=l29 lab=fold1}
C {lab_pin.sym} 2060 30 0 1 {name=l30 lab=tail}
C {lab_pin.sym} 2020 0 0 0 {name=l31 lab=inp}
C {lab_pin.sym} 2060 0 0 1 {name=l32 lab=vssa}
T {96u/0.6u: gm/Id about 22 at 40 uA, short for little input and fold capacitance} 2130 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 0 0 0 {name=MNin2 l=0.6u w=96u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l33 lab=fold2}
C {lab_pin.sym} 2400 30 0 1 {name=l34 lab=tail}
C {lab_pin.sym} 2360 0 0 0 {name=l35 lab=inn}
C {lab_pin.sym} 2400 0 0 1 {name=l36 lab=vssa}
T {96u/0.6u: matches MNin1} 2470 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 -660 0 0 {name=MPtop1 l=3u w=39u ng=13 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -690 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 2060 -630 0 1 {name=l38 lab=fold1}
C {lab_pin.sym} 2020 -660 0 0 {name=l39 lab=vbp}
C {lab_pin.sym} 2060 -660 0 1 {name=l40 lab=vdda}
T {39u/3u: 65 uA for the slew into the capacitors and CC, 3u so that vbp settles within the wake count} 2130 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 -660 0 0 {name=MPtop2 l=3u w=39u ng=13 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 -690 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 2400 -630 0 1 {name=l42 lab=fold2}
C {lab_pin.sym} 2360 -660 0 0 {name=l43 lab=vbp}
C {lab_pin.sym} 2400 -660 0 1 {name=l44 lab=vdda}
T {39u/3u: matches MPtop1} 2470 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 -440 0 0 {name=MPcas1 l=0.45u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -470 0 1 {name=l45 lab=fold1}
C {lab_pin.sym} 2060 -410 0 1 {name=l46 lab=mir}
C {lab_pin.sym} 2020 -440 0 0 {name=l47 lab=vbpc}
C {lab_pin.sym} 2060 -440 0 1 {name=l48 lab=vdda}
T {20u/0.45u: minimum L for the fold pole} 2130 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 -440 0 0 {name=MPcas2 l=0.45u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 -470 0 1 {name=l49 lab=fold2}
C {lab_pin.sym} 2400 -410 0 1 {name=l50 lab=out}
C {lab_pin.sym} 2360 -440 0 0 {name=l51 lab=vbpc}
C {lab_pin.sym} 2400 -440 0 1 {name=l52 lab=vdda}
T {20u/0.45u: matches MPcas1} 2470 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 440 0 0 {name=MNcas1 l=1u w=14u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 410 0 1 {name=l53 lab=mir}
C {lab_pin.sym} 2060 470 0 1 {name=l54 lab=src1}
C {lab_pin.sym} 2020 440 0 0 {name=l55 lab=vbnc}
C {lab_pin.sym} 2060 440 0 1 {name=l56 lab=vssa}
T {14u/1u: 25 uA, 1u for output resistance} 2130 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 440 0 0 {name=MNcas2 l=1u w=14u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 410 0 1 {name=l57 lab=out}
C {lab_pin.sym} 2400 470 0 1 {name=l58 lab=src2}
C {lab_pin.sym} 2360 440 0 0 {name=l59 lab=vbnc}
C {lab_pin.sym} 2400 440 0 1 {name=l60 lab=vssa}
T {14u/1u: matches MNcas1} 2470 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 660 0 0 {name=MNbot1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 630 0 1 {name=l61 lab=src1}
C {lab_pin.sym} 2060 690 0 1 {name=l62 lab=vssa}
C {lab_pin.sym} 2020 660 0 0 {name=l63 lab=mir}
C {lab_pin.sym} 2060 660 0 1 {name=l64 lab=vssa}
T {2u/1u: 25 uA at a high Vdsat for low gm, 1u for the mirror pole} 2130 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 660 0 0 {name=MNbot2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 630 0 1 {name=l65 lab=src2}
C {lab_pin.sym} 2400 690 0 1 {name=l66 lab=vssa}
C {lab_pin.sym} 2360 660 0 0 {name=l67 lab=mir}
C {lab_pin.sym} 2400 660 0 1 {name=l68 lab=vssa}
T {2u/1u: matches MNbot1} 2470 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=MNoff1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l69 lab=ibias}
C {lab_pin.sym} 20 470 0 1 {name=l70 lab=vssa}
C {lab_pin.sym} -20 440 0 0 {name=l71 lab=pd}
C {lab_pin.sym} 20 440 0 1 {name=l72 lab=vssa}
T {1u/0.5u: shorts the reference diode} 90 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 440 0 0 {name=MNoff2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 410 0 1 {name=l73 lab=vbnc}
C {lab_pin.sym} 360 470 0 1 {name=l74 lab=vssa}
C {lab_pin.sym} 320 440 0 0 {name=l75 lab=pd}
C {lab_pin.sym} 360 440 0 1 {name=l76 lab=vssa}
T {1u/0.5u: NMOS cascodes off} 430 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 440 0 0 {name=MNoff3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 410 0 1 {name=l77 lab=mir}
C {lab_pin.sym} 700 470 0 1 {name=l78 lab=vssa}
C {lab_pin.sym} 660 440 0 0 {name=l79 lab=pd}
C {lab_pin.sym} 700 440 0 1 {name=l80 lab=vssa}
T {1u/0.5u: mirror off} 770 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -880 0 0 {name=MPoff1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -910 0 1 {name=l81 lab=vdda}
C {lab_pin.sym} 20 -850 0 1 {name=l82 lab=vbp}
C {lab_pin.sym} -20 -880 0 0 {name=l83 lab=pd_b}
C {lab_pin.sym} 20 -880 0 1 {name=l84 lab=vdda}
T {1u/0.5u: top sources off} 90 -890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -880 0 0 {name=MPoff2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -910 0 1 {name=l85 lab=vdda}
C {lab_pin.sym} 360 -850 0 1 {name=l86 lab=vbpc}
C {lab_pin.sym} 320 -880 0 0 {name=l87 lab=pd_b}
C {lab_pin.sym} 360 -880 0 1 {name=l88 lab=vdda}
T {1u/0.5u: PMOS cascodes off} 430 -890 0 0 0.2 0.2 {}
T {Bias filter} -400 860 0 0 0.3 0.3 {}
T {Filter the input diode's line: bias noise above a few MHz reaches the output through the mirror's phase shift and is held with the residue. The top sources' gate line gets no capacitor, because 5 uA slewed it for 0.6 us after power-down and it lowered the noise by under 1 uV.} -400 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 1000 0 0 {name=CBN model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 970 0 1 {name=l100 lab=ibias}
C {lab_pin.sym} 100 1030 0 1 {name=l101 lab=vssa}
T {2 pF: 8 MHz pole with the 10 uA diode} 140 1040 0 0 0.2 0.2 {}
T {Output capacitor} 1700 860 0 0 0.3 0.3 {}
T {The 15 kOhm toward the next stage leaves the output almost unloaded in the transfer, where the loop would cross near the fold and mirror poles. CC holds that crossover near 150 MHz. It also narrows the noise band at INIT and in the integrations.} 1700 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2040 1040 0 0 {name=CC model=cap_cmim w=27e-6 l=21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2040 1010 0 1 {name=l102 lab=out}
C {lab_pin.sym} 2040 1070 0 1 {name=l103 lab=vssa}
T {27u x 21u, 0.85 pF: 64 deg or more in the transfer at every corner, crossed ones included, extracted} 2080 1080 0 0 0.2 0.2 {}
