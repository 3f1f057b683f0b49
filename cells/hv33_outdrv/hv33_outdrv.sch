v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 -150 -60 -150 {lab=A}
N 20 -180 60 -180 {lab=VDD}
N 20 -120 60 -120 {lab=AN}
N 20 -150 60 -150 {lab=VDD}
N -20 150 -60 150 {lab=A}
N 20 120 60 120 {lab=AN}
N 20 180 60 180 {lab=VSS}
N 20 150 60 150 {lab=VSS}
N 280 -150 240 -150 {lab=AN}
N 320 -180 360 -180 {lab=VDD}
N 320 -120 360 -120 {lab=XP}
N 320 -150 360 -150 {lab=VDD}
N 280 150 240 150 {lab=AN}
N 320 120 360 120 {lab=XP}
N 320 180 360 180 {lab=VSS}
N 320 150 360 150 {lab=VSS}
N 580 -150 540 -150 {lab=VSS}
N 620 -180 660 -180 {lab=AN}
N 620 -120 660 -120 {lab=XN}
N 620 -150 660 -150 {lab=VDD}
N 580 150 540 150 {lab=VDD}
N 620 120 660 120 {lab=XN}
N 620 180 660 180 {lab=AN}
N 620 150 660 150 {lab=VSS}
N 880 -150 840 -150 {lab=XP}
N 920 -180 960 -180 {lab=VDD}
N 920 -120 960 -120 {lab=XN}
N 920 -150 960 -150 {lab=VDD}
N 1180 -150 1140 -150 {lab=XP}
N 1220 -180 1260 -180 {lab=VDD}
N 1220 -120 1260 -120 {lab=M1P}
N 1220 -150 1260 -150 {lab=VDD}
N 1180 150 1140 150 {lab=XP}
N 1220 120 1260 120 {lab=M1P}
N 1220 180 1260 180 {lab=VSS}
N 1220 150 1260 150 {lab=VSS}
N 1480 -150 1440 -150 {lab=XN}
N 1520 -180 1560 -180 {lab=VDD}
N 1520 -120 1560 -120 {lab=M1N}
N 1520 -150 1560 -150 {lab=VDD}
N 1480 150 1440 150 {lab=XN}
N 1520 120 1560 120 {lab=M1N}
N 1520 180 1560 180 {lab=VSS}
N 1520 150 1560 150 {lab=VSS}
N 1780 -150 1740 -150 {lab=M1N}
N 1820 -180 1860 -180 {lab=VDD}
N 1820 -120 1860 -120 {lab=M1P}
N 1820 -150 1860 -150 {lab=VDD}
N 1780 150 1740 150 {lab=M1N}
N 1820 120 1860 120 {lab=M1P}
N 1820 180 1860 180 {lab=VSS}
N 1820 150 1860 150 {lab=VSS}
N 2080 -150 2040 -150 {lab=M1P}
N 2120 -180 2160 -180 {lab=VDD}
N 2120 -120 2160 -120 {lab=M1N}
N 2120 -150 2160 -150 {lab=VDD}
N 2080 150 2040 150 {lab=M1P}
N 2120 120 2160 120 {lab=M1N}
N 2120 180 2160 180 {lab=VSS}
N 2120 150 2160 150 {lab=VSS}
N 2380 -150 2340 -150 {lab=M1P}
N 2420 -180 2460 -180 {lab=VDD}
N 2420 -120 2460 -120 {lab=Y}
N 2420 -150 2460 -150 {lab=VDD}
N 2380 150 2340 150 {lab=M1P}
N 2420 120 2460 120 {lab=Y}
N 2420 180 2460 180 {lab=VSS}
N 2420 150 2460 150 {lab=VSS}
N 2680 -150 2640 -150 {lab=M1N}
N 2720 -180 2760 -180 {lab=VDD}
N 2720 -120 2760 -120 {lab=YN}
N 2720 -150 2760 -150 {lab=VDD}
N 2680 150 2640 150 {lab=M1N}
N 2720 120 2760 120 {lab=YN}
N 2720 180 2760 180 {lab=VSS}
N 2720 150 2760 150 {lab=VSS}
C {lab_pin.sym} -60 -150 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 60 -180 2 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -120 2 0 {name=l3 sig_type=std_logic lab=AN}
C {lab_pin.sym} 60 -150 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=MP1
l=0.40u
w=3.82u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -60 150 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 60 120 2 0 {name=l6 sig_type=std_logic lab=AN}
C {lab_pin.sym} 60 180 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 150 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MN1
l=0.45u
w=1.43u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 240 -150 0 0 {name=l9 sig_type=std_logic lab=AN}
C {lab_pin.sym} 360 -180 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 -120 2 0 {name=l11 sig_type=std_logic lab=XP}
C {lab_pin.sym} 360 -150 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -150 0 0 {name=MP2
l=0.40u
w=3.77u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 240 150 0 0 {name=l13 sig_type=std_logic lab=AN}
C {lab_pin.sym} 360 120 2 0 {name=l14 sig_type=std_logic lab=XP}
C {lab_pin.sym} 360 180 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 150 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 150 0 0 {name=MN2
l=0.45u
w=1.68u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 -150 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -180 2 0 {name=l18 sig_type=std_logic lab=AN}
C {lab_pin.sym} 660 -120 2 0 {name=l19 sig_type=std_logic lab=XN}
C {lab_pin.sym} 660 -150 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -150 0 0 {name=MP3
l=0.40u
w=3.82u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 150 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 120 2 0 {name=l22 sig_type=std_logic lab=XN}
C {lab_pin.sym} 660 180 2 0 {name=l23 sig_type=std_logic lab=AN}
C {lab_pin.sym} 660 150 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 150 0 0 {name=MN3
l=0.45u
w=1.29u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 840 -150 0 0 {name=l25 sig_type=std_logic lab=XP}
C {lab_pin.sym} 960 -180 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 -120 2 0 {name=l27 sig_type=std_logic lab=XN}
C {lab_pin.sym} 960 -150 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -150 0 0 {name=MP4
l=0.40u
w=0.665u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1140 -150 0 0 {name=l29 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1260 -180 2 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 -120 2 0 {name=l31 sig_type=std_logic lab=M1P}
C {lab_pin.sym} 1260 -150 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -150 0 0 {name=MP5
l=0.40u
w=8.65u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1140 150 0 0 {name=l33 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1260 120 2 0 {name=l34 sig_type=std_logic lab=M1P}
C {lab_pin.sym} 1260 180 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 150 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 150 0 0 {name=MN5
l=0.45u
w=2.96u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1440 -150 0 0 {name=l37 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1560 -180 2 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 -120 2 0 {name=l39 sig_type=std_logic lab=M1N}
C {lab_pin.sym} 1560 -150 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -150 0 0 {name=MP6
l=0.40u
w=8.65u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1440 150 0 0 {name=l41 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1560 120 2 0 {name=l42 sig_type=std_logic lab=M1N}
C {lab_pin.sym} 1560 180 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 150 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 150 0 0 {name=MN6
l=0.45u
w=2.96u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1740 -150 0 0 {name=l45 sig_type=std_logic lab=M1N}
C {lab_pin.sym} 1860 -180 2 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 -120 2 0 {name=l47 sig_type=std_logic lab=M1P}
C {lab_pin.sym} 1860 -150 2 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -150 0 0 {name=MP7
l=0.40u
w=1.855u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1740 150 0 0 {name=l49 sig_type=std_logic lab=M1N}
C {lab_pin.sym} 1860 120 2 0 {name=l50 sig_type=std_logic lab=M1P}
C {lab_pin.sym} 1860 180 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 150 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 150 0 0 {name=MN7
l=0.45u
w=0.74u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2040 -150 0 0 {name=l53 sig_type=std_logic lab=M1P}
C {lab_pin.sym} 2160 -180 2 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2160 -120 2 0 {name=l55 sig_type=std_logic lab=M1N}
C {lab_pin.sym} 2160 -150 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -150 0 0 {name=MP8
l=0.40u
w=1.855u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2040 150 0 0 {name=l57 sig_type=std_logic lab=M1P}
C {lab_pin.sym} 2160 120 2 0 {name=l58 sig_type=std_logic lab=M1N}
C {lab_pin.sym} 2160 180 2 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2160 150 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 150 0 0 {name=MN8
l=0.45u
w=0.74u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2340 -150 0 0 {name=l61 sig_type=std_logic lab=M1P}
C {lab_pin.sym} 2460 -180 2 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2460 -120 2 0 {name=l63 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2460 -150 2 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -150 0 0 {name=MP9
l=0.40u
w=43.93u
ng=23
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2340 150 0 0 {name=l65 sig_type=std_logic lab=M1P}
C {lab_pin.sym} 2460 120 2 0 {name=l66 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2460 180 2 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 150 2 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 150 0 0 {name=MN9
l=0.45u
w=9.57u
ng=11
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2640 -150 0 0 {name=l69 sig_type=std_logic lab=M1N}
C {lab_pin.sym} 2760 -180 2 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2760 -120 2 0 {name=l71 sig_type=std_logic lab=YN}
C {lab_pin.sym} 2760 -150 2 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -150 0 0 {name=MP10
l=0.40u
w=43.93u
ng=23
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2640 150 0 0 {name=l73 sig_type=std_logic lab=M1N}
C {lab_pin.sym} 2760 120 2 0 {name=l74 sig_type=std_logic lab=YN}
C {lab_pin.sym} 2760 180 2 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2760 150 2 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 150 0 0 {name=MN10
l=0.45u
w=9.57u
ng=11
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=A}
C {opin.sym} 200 -400 0 0 {name=p2 lab=Y}
C {opin.sym} 200 -360 0 0 {name=p3 lab=YN}
C {iopin.sym} 400 -400 0 0 {name=p4 lab=VDD}
C {iopin.sym} 400 -360 0 0 {name=p5 lab=VSS}
