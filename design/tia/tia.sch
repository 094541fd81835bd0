v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -360 -120 0 0 0.4 0.4 {}
T {input pair} -40 -120 0 0 0.4 0.4 {}
T {feedback followers} 440 -120 0 0 0.4 0.4 {}
T {output followers} 920 -120 0 0 0.4 0.4 {}
T {sinks} 1400 -120 0 0 0.4 0.4 {}
T {PTAT cell} 1880 -120 0 0 0.4 0.4 {}
T {start-up} 2360 -120 0 0 0.4 0.4 {}
N 20 -30 40 -30 {lab=c1}
N -40 0 -20 0 {lab=in}
N 20 30 40 30 {lab=tail}
N 20 0 40 0 {lab=vss}
N 240 -30 260 -30 {lab=c2}
N 180 0 200 0 {lab=inr}
N 240 30 260 30 {lab=tail}
N 240 0 260 0 {lab=vss}
N 20 130 40 130 {lab=a1}
N -40 160 -20 160 {lab=a1}
N 20 190 40 190 {lab=c1}
N 20 160 40 160 {lab=vss}
N 240 130 260 130 {lab=a2}
N 180 160 200 160 {lab=a2}
N 240 190 260 190 {lab=c2}
N 240 160 260 160 {lab=vss}
N 0 270 0 290 {lab=vcc}
N 0 350 0 370 {lab=a1}
N 220 270 220 290 {lab=vcc}
N 220 350 220 370 {lab=a2}
N 0 430 0 450 {lab=f1}
N 0 510 0 530 {lab=in}
N 220 430 220 450 {lab=f2}
N 220 510 220 530 {lab=inr}
N 0 590 0 610 {lab=inr}
N 0 670 0 690 {lab=vss}
N 500 -30 520 -30 {lab=k3}
N 440 0 460 0 {lab=a1}
N 500 30 520 30 {lab=f1}
N 500 0 520 0 {lab=vss}
N 720 -30 740 -30 {lab=k4}
N 660 0 680 0 {lab=a2}
N 720 30 740 30 {lab=f2}
N 720 0 740 0 {lab=vss}
N 480 110 480 130 {lab=vcc}
N 480 190 480 210 {lab=k3}
N 700 110 700 130 {lab=vcc}
N 700 190 700 210 {lab=k4}
N 980 -30 1000 -30 {lab=k5}
N 920 0 940 0 {lab=f1}
N 980 30 1000 30 {lab=outn}
N 980 0 1000 0 {lab=vss}
N 1200 -30 1220 -30 {lab=k6}
N 1140 0 1160 0 {lab=f2}
N 1200 30 1220 30 {lab=outp}
N 1200 0 1220 0 {lab=vss}
N 980 130 1000 130 {lab=j5}
N 920 160 940 160 {lab=j5}
N 980 190 1000 190 {lab=k5}
N 980 160 1000 160 {lab=vss}
N 1200 130 1220 130 {lab=j6}
N 1140 160 1160 160 {lab=j6}
N 1200 190 1220 190 {lab=k6}
N 1200 160 1220 160 {lab=vss}
N 960 270 960 290 {lab=vcc}
N 960 350 960 370 {lab=j5}
N 1180 270 1180 290 {lab=vcc}
N 1180 350 1180 370 {lab=j6}
N 1460 -30 1480 -30 {lab=tail}
N 1400 0 1420 0 {lab=nb}
N 1460 30 1480 30 {lab=st}
N 1460 0 1480 0 {lab=vss}
N 1660 -50 1660 -30 {lab=st}
N 1660 30 1660 50 {lab=vss}
N 1460 130 1480 130 {lab=f1}
N 1400 160 1420 160 {lab=nb}
N 1460 190 1480 190 {lab=s3}
N 1460 160 1480 160 {lab=vss}
N 1680 130 1700 130 {lab=f2}
N 1620 160 1640 160 {lab=nb}
N 1680 190 1700 190 {lab=s4}
N 1680 160 1700 160 {lab=vss}
N 1440 270 1440 290 {lab=s3}
N 1440 350 1440 370 {lab=vss}
N 1660 270 1660 290 {lab=s4}
N 1660 350 1660 370 {lab=vss}
N 1460 450 1480 450 {lab=outn}
N 1400 480 1420 480 {lab=nb}
N 1460 510 1480 510 {lab=s5}
N 1460 480 1480 480 {lab=vss}
N 1680 450 1700 450 {lab=outp}
N 1620 480 1640 480 {lab=nb}
N 1680 510 1700 510 {lab=s6}
N 1680 480 1700 480 {lab=vss}
N 1440 590 1440 610 {lab=s5}
N 1440 670 1440 690 {lab=vss}
N 1660 590 1660 610 {lab=s6}
N 1660 670 1660 690 {lab=vss}
N 1940 30 1960 30 {lab=pg}
N 1880 0 1900 0 {lab=pg}
N 1940 -30 1960 -30 {lab=vcc}
N 1940 0 1960 0 {lab=vcc}
N 2160 30 2180 30 {lab=hb}
N 2100 0 2120 0 {lab=pg}
N 2160 -30 2180 -30 {lab=vcc}
N 2160 0 2180 0 {lab=vcc}
N 1940 190 1960 190 {lab=nb}
N 1880 160 1900 160 {lab=pg}
N 1940 130 1960 130 {lab=vcc}
N 1940 160 1960 160 {lab=vcc}
N 2160 190 2180 190 {lab=h2}
N 2100 160 2120 160 {lab=pg}
N 2160 130 2180 130 {lab=vcc}
N 2160 160 2180 160 {lab=vcc}
N 1940 290 1960 290 {lab=pg}
N 1880 320 1900 320 {lab=h2}
N 1940 350 1960 350 {lab=q2c}
N 1940 320 1960 320 {lab=vss}
N 2160 290 2180 290 {lab=q1c}
N 2100 320 2120 320 {lab=vb}
N 2160 350 2180 350 {lab=vss}
N 2160 320 2180 320 {lab=vss}
N 1940 450 1960 450 {lab=q2c}
N 1880 480 1900 480 {lab=vb}
N 1940 510 1960 510 {lab=rpe}
N 1940 480 1960 480 {lab=vss}
N 2140 430 2140 450 {lab=rpe}
N 2140 510 2140 530 {lab=vss}
N 1940 610 1960 610 {lab=hb}
N 1880 640 1900 640 {lab=hb}
N 1940 670 1960 670 {lab=q1c}
N 1940 640 1960 640 {lab=vss}
N 2160 610 2180 610 {lab=h2}
N 2100 640 2120 640 {lab=hb}
N 2160 670 2180 670 {lab=vb}
N 2160 640 2180 640 {lab=vss}
N 1920 750 1920 770 {lab=vb}
N 1920 830 1920 850 {lab=vss}
N 2160 770 2180 770 {lab=h2}
N 2100 800 2120 800 {lab=h2}
N 2160 830 2180 830 {lab=h1}
N 2160 800 2180 800 {lab=vss}
N 1940 930 1960 930 {lab=h1}
N 1880 960 1900 960 {lab=h1}
N 1940 990 1960 990 {lab=vss}
N 1940 960 1960 960 {lab=vss}
N 2160 930 2180 930 {lab=nb}
N 2100 960 2120 960 {lab=nb}
N 2160 990 2180 990 {lab=rs}
N 2160 960 2180 960 {lab=vss}
N 1920 1070 1920 1090 {lab=rs}
N 1920 1150 1920 1170 {lab=vss}
N 2420 30 2440 30 {lab=su}
N 2360 0 2380 0 {lab=vss}
N 2420 -30 2440 -30 {lab=vcc}
N 2420 0 2440 0 {lab=vcc}
N 2640 -30 2660 -30 {lab=su}
N 2580 0 2600 0 {lab=nb}
N 2640 30 2660 30 {lab=vss}
N 2640 0 2660 0 {lab=vss}
N 2420 130 2440 130 {lab=pg}
N 2360 160 2380 160 {lab=su}
N 2420 190 2440 190 {lab=vss}
N 2420 160 2440 160 {lab=vss}
N 2620 110 2620 130 {lab=vss}
N 2620 190 2620 210 {lab=su}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {ipin.sym} -300 40 0 0 {name=p2 lab=inr}
C {opin.sym} -300 80 0 0 {name=p3 lab=outp}
C {opin.sym} -300 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vcc}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=T1
model=npn13G2
spiceprefix=X
Nx=4}
C {lab_pin.sym} 40 -30 0 1 {name=l1 sig_type=std_logic lab=c1}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 40 30 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 220 0 0 0 {name=T2
model=npn13G2
spiceprefix=X
Nx=4}
C {lab_pin.sym} 260 -30 0 1 {name=l5 sig_type=std_logic lab=c2}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=inr}
C {lab_pin.sym} 260 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 260 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 160 0 0 {name=D1
model=npn13G2
spiceprefix=X
Nx=2}
C {lab_pin.sym} 40 130 0 1 {name=l9 sig_type=std_logic lab=a1}
C {lab_pin.sym} -40 160 0 0 {name=l10 sig_type=std_logic lab=a1}
C {lab_pin.sym} 40 190 0 1 {name=l11 sig_type=std_logic lab=c1}
C {lab_pin.sym} 40 160 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 220 160 0 0 {name=D2
model=npn13G2
spiceprefix=X
Nx=2}
C {lab_pin.sym} 260 130 0 1 {name=l13 sig_type=std_logic lab=a2}
C {lab_pin.sym} 180 160 0 0 {name=l14 sig_type=std_logic lab=a2}
C {lab_pin.sym} 260 190 0 1 {name=l15 sig_type=std_logic lab=c2}
C {lab_pin.sym} 260 160 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=RC1
w=6e-6
l=3.33e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 270 0 1 {name=l17 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 370 0 1 {name=l18 sig_type=std_logic lab=a1}
C {sg13g2_pr/rppd.sym} 220 320 0 0 {name=RC2
w=6e-6
l=3.33e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 220 270 0 1 {name=l19 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 220 370 0 1 {name=l20 sig_type=std_logic lab=a2}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=RF1
w=1e-6
l=2.96e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 430 0 1 {name=l21 sig_type=std_logic lab=f1}
C {lab_pin.sym} 0 530 0 1 {name=l22 sig_type=std_logic lab=in}
C {sg13g2_pr/rppd.sym} 220 480 0 0 {name=RF2
w=1e-6
l=2.96e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 220 430 0 1 {name=l23 sig_type=std_logic lab=f2}
C {lab_pin.sym} 220 530 0 1 {name=l24 sig_type=std_logic lab=inr}
C {sg13g2_pr/cap_cmim.sym} 0 640 0 0 {name=CR
model=cap_cmim
w=8.1e-6
l=8.1e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 590 0 1 {name=l25 sig_type=std_logic lab=inr}
C {lab_pin.sym} 0 690 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=T3
model=npn13G2
spiceprefix=X
Nx=2}
C {lab_pin.sym} 520 -30 0 1 {name=l27 sig_type=std_logic lab=k3}
C {lab_pin.sym} 440 0 0 0 {name=l28 sig_type=std_logic lab=a1}
C {lab_pin.sym} 520 30 0 1 {name=l29 sig_type=std_logic lab=f1}
C {lab_pin.sym} 520 0 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=T4
model=npn13G2
spiceprefix=X
Nx=2}
C {lab_pin.sym} 740 -30 0 1 {name=l31 sig_type=std_logic lab=k4}
C {lab_pin.sym} 660 0 0 0 {name=l32 sig_type=std_logic lab=a2}
C {lab_pin.sym} 740 30 0 1 {name=l33 sig_type=std_logic lab=f2}
C {lab_pin.sym} 740 0 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 480 160 0 0 {name=R3
w=4e-6
l=1.87e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 480 110 0 1 {name=l35 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 480 210 0 1 {name=l36 sig_type=std_logic lab=k3}
C {sg13g2_pr/rppd.sym} 700 160 0 0 {name=R4
w=4e-6
l=1.87e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 700 110 0 1 {name=l37 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 700 210 0 1 {name=l38 sig_type=std_logic lab=k4}
C {sg13g2_pr/npn13G2.sym} 960 0 0 0 {name=T5
model=npn13G2
spiceprefix=X
Nx=4}
C {lab_pin.sym} 1000 -30 0 1 {name=l39 sig_type=std_logic lab=k5}
C {lab_pin.sym} 920 0 0 0 {name=l40 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1000 30 0 1 {name=l41 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1000 0 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1180 0 0 0 {name=T6
model=npn13G2
spiceprefix=X
Nx=4}
C {lab_pin.sym} 1220 -30 0 1 {name=l43 sig_type=std_logic lab=k6}
C {lab_pin.sym} 1140 0 0 0 {name=l44 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1220 30 0 1 {name=l45 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1220 0 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 160 0 0 {name=D5
model=npn13G2
spiceprefix=X
Nx=2}
C {lab_pin.sym} 1000 130 0 1 {name=l47 sig_type=std_logic lab=j5}
C {lab_pin.sym} 920 160 0 0 {name=l48 sig_type=std_logic lab=j5}
C {lab_pin.sym} 1000 190 0 1 {name=l49 sig_type=std_logic lab=k5}
C {lab_pin.sym} 1000 160 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1180 160 0 0 {name=D6
model=npn13G2
spiceprefix=X
Nx=2}
C {lab_pin.sym} 1220 130 0 1 {name=l51 sig_type=std_logic lab=j6}
C {lab_pin.sym} 1140 160 0 0 {name=l52 sig_type=std_logic lab=j6}
C {lab_pin.sym} 1220 190 0 1 {name=l53 sig_type=std_logic lab=k6}
C {lab_pin.sym} 1220 160 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 960 320 0 0 {name=R5
w=4e-6
l=0.635e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 960 270 0 1 {name=l55 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 960 370 0 1 {name=l56 sig_type=std_logic lab=j5}
C {sg13g2_pr/rppd.sym} 1180 320 0 0 {name=R6
w=4e-6
l=0.635e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1180 270 0 1 {name=l57 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1180 370 0 1 {name=l58 sig_type=std_logic lab=j6}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=MT
l=0.5u
w=240u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 1 {name=l59 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1400 0 0 0 {name=l60 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1480 30 0 1 {name=l61 sig_type=std_logic lab=st}
C {lab_pin.sym} 1480 0 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1660 0 0 0 {name=RT
w=10e-6
l=0.95e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1660 -50 0 1 {name=l63 sig_type=std_logic lab=st}
C {lab_pin.sym} 1660 50 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 160 0 0 {name=M3
l=0.5u
w=60u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 130 0 1 {name=l65 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1400 160 0 0 {name=l66 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1480 190 0 1 {name=l67 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1480 160 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 160 0 0 {name=M4
l=0.5u
w=60u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 130 0 1 {name=l69 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1620 160 0 0 {name=l70 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1700 190 0 1 {name=l71 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1700 160 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1440 320 0 0 {name=RS3
w=4e-6
l=1.62e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1440 270 0 1 {name=l73 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1440 370 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1660 320 0 0 {name=RS4
w=4e-6
l=1.62e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1660 270 0 1 {name=l75 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1660 370 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 480 0 0 {name=M5
l=0.5u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1480 450 0 1 {name=l77 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1400 480 0 0 {name=l78 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1480 510 0 1 {name=l79 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1480 480 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 480 0 0 {name=M6
l=0.5u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 450 0 1 {name=l81 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1620 480 0 0 {name=l82 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1700 510 0 1 {name=l83 sig_type=std_logic lab=s6}
C {lab_pin.sym} 1700 480 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1440 640 0 0 {name=RS5
w=4e-6
l=1.17e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1440 590 0 1 {name=l85 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1440 690 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1660 640 0 0 {name=RS6
w=4e-6
l=1.17e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1660 590 0 1 {name=l87 sig_type=std_logic lab=s6}
C {lab_pin.sym} 1660 690 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 0 0 0 {name=MP1
l=2u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1960 30 0 1 {name=l89 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1880 0 0 0 {name=l90 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1960 -30 0 1 {name=l91 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1960 0 0 1 {name=l92 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 0 0 0 {name=MP2
l=2u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2180 30 0 1 {name=l93 sig_type=std_logic lab=hb}
C {lab_pin.sym} 2100 0 0 0 {name=l94 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2180 -30 0 1 {name=l95 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2180 0 0 1 {name=l96 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 160 0 0 {name=MP3
l=2u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1960 190 0 1 {name=l97 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1880 160 0 0 {name=l98 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1960 130 0 1 {name=l99 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1960 160 0 1 {name=l100 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 160 0 0 {name=MP4
l=2u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2180 190 0 1 {name=l101 sig_type=std_logic lab=h2}
C {lab_pin.sym} 2100 160 0 0 {name=l102 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2180 130 0 1 {name=l103 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2180 160 0 1 {name=l104 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 320 0 0 {name=MC
l=0.5u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1960 290 0 1 {name=l105 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1880 320 0 0 {name=l106 sig_type=std_logic lab=h2}
C {lab_pin.sym} 1960 350 0 1 {name=l107 sig_type=std_logic lab=q2c}
C {lab_pin.sym} 1960 320 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2140 320 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 2180 290 0 1 {name=l109 sig_type=std_logic lab=q1c}
C {lab_pin.sym} 2100 320 0 0 {name=l110 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2180 350 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 320 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1920 480 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=8}
C {lab_pin.sym} 1960 450 0 1 {name=l113 sig_type=std_logic lab=q2c}
C {lab_pin.sym} 1880 480 0 0 {name=l114 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1960 510 0 1 {name=l115 sig_type=std_logic lab=rpe}
C {lab_pin.sym} 1960 480 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2140 480 0 0 {name=RP
w=1e-6
l=1.94e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2140 430 0 1 {name=l117 sig_type=std_logic lab=rpe}
C {lab_pin.sym} 2140 530 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1920 640 0 0 {name=DH
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1960 610 0 1 {name=l119 sig_type=std_logic lab=hb}
C {lab_pin.sym} 1880 640 0 0 {name=l120 sig_type=std_logic lab=hb}
C {lab_pin.sym} 1960 670 0 1 {name=l121 sig_type=std_logic lab=q1c}
C {lab_pin.sym} 1960 640 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2140 640 0 0 {name=QH
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 2180 610 0 1 {name=l123 sig_type=std_logic lab=h2}
C {lab_pin.sym} 2100 640 0 0 {name=l124 sig_type=std_logic lab=hb}
C {lab_pin.sym} 2180 670 0 1 {name=l125 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2180 640 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1920 800 0 0 {name=RH
w=0.5e-6
l=400e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1920 750 0 1 {name=l127 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1920 850 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2140 800 0 0 {name=DS1
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 2180 770 0 1 {name=l129 sig_type=std_logic lab=h2}
C {lab_pin.sym} 2100 800 0 0 {name=l130 sig_type=std_logic lab=h2}
C {lab_pin.sym} 2180 830 0 1 {name=l131 sig_type=std_logic lab=h1}
C {lab_pin.sym} 2180 800 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1920 960 0 0 {name=DS2
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1960 930 0 1 {name=l133 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1880 960 0 0 {name=l134 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1960 990 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 960 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 960 0 0 {name=MN
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2180 930 0 1 {name=l137 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2100 960 0 0 {name=l138 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2180 990 0 1 {name=l139 sig_type=std_logic lab=rs}
C {lab_pin.sym} 2180 960 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1920 1120 0 0 {name=RR
w=1e-6
l=6.595e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1920 1070 0 1 {name=l141 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1920 1170 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MPU
l=8u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2440 30 0 1 {name=l143 sig_type=std_logic lab=su}
C {lab_pin.sym} 2360 0 0 0 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 -30 0 1 {name=l145 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2440 0 0 1 {name=l146 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 0 0 0 {name=MND
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2660 -30 0 1 {name=l147 sig_type=std_logic lab=su}
C {lab_pin.sym} 2580 0 0 0 {name=l148 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2660 30 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2660 0 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 160 0 0 {name=MSU
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2440 130 0 1 {name=l151 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2360 160 0 0 {name=l152 sig_type=std_logic lab=su}
C {lab_pin.sym} 2440 190 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 160 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2620 160 0 0 {name=CSU
model=cap_cmim
w=18e-6
l=18e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2620 110 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 210 0 1 {name=l156 sig_type=std_logic lab=su}
