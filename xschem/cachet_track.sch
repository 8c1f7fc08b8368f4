v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {bias.sym} 0 0 0 0 {name=xbias}
C {devices/lab_pin.sym} -120 -80 0 0 {name=l1 lab=IREF}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l2 lab=VBN}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l3 lab=VBP}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l4 lab=VCM}
C {devices/lab_pin.sym} 0 -120 0 1 {name=l5 lab=VCC}
C {devices/lab_pin.sym} 0 120 0 1 {name=l6 lab=GND}
C {clk_amp.sym} 0 400 0 0 {name=xclk_amp}
C {devices/lab_pin.sym} -120 320 0 0 {name=l7 lab=CLKP}
C {devices/lab_pin.sym} -120 340 0 0 {name=l8 lab=CLKN}
C {devices/lab_pin.sym} -120 360 0 0 {name=l9 lab=VBN}
C {devices/lab_pin.sym} 120 320 0 1 {name=l10 lab=MUTEP}
C {devices/lab_pin.sym} 120 340 0 1 {name=l11 lab=MUTEN}
C {devices/lab_pin.sym} 120 360 0 1 {name=l12 lab=TRKP}
C {devices/lab_pin.sym} 120 380 0 1 {name=l13 lab=TRKN}
C {devices/lab_pin.sym} 0 280 0 1 {name=l14 lab=VCC}
C {devices/lab_pin.sym} 0 520 0 1 {name=l15 lab=GND}
C {ia.sym} 400 0 0 0 {name=xia}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l16 lab=INP}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l17 lab=INN}
C {devices/lab_pin.sym} 280 -40 0 0 {name=l18 lab=VCM}
C {devices/lab_pin.sym} 280 -20 0 0 {name=l19 lab=MUTEP}
C {devices/lab_pin.sym} 280 0 0 0 {name=l20 lab=MUTEN}
C {devices/lab_pin.sym} 280 20 0 0 {name=l21 lab=OFS[5:0]}
C {devices/lab_pin.sym} 280 40 0 0 {name=l22 lab=GAIN[4:0]}
C {devices/lab_pin.sym} 280 60 0 0 {name=l23 lab=VBN}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l24 lab=AP}
C {devices/lab_pin.sym} 520 -60 0 1 {name=l25 lab=AN}
C {devices/lab_pin.sym} 520 -40 0 1 {name=l26 lab=VCL}
C {devices/lab_pin.sym} 400 -120 0 1 {name=l27 lab=VCC}
C {devices/lab_pin.sym} 400 120 0 1 {name=l28 lab=GND}
C {th_core.sym} 800 0 0 0 {name=xth_core}
C {devices/lab_pin.sym} 680 -80 0 0 {name=l29 lab=AP}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l30 lab=AN}
C {devices/lab_pin.sym} 680 -40 0 0 {name=l31 lab=VCL}
C {devices/lab_pin.sym} 680 -20 0 0 {name=l32 lab=TRKP}
C {devices/lab_pin.sym} 680 0 0 0 {name=l33 lab=TRKN}
C {devices/lab_pin.sym} 680 20 0 0 {name=l34 lab=VBN}
C {devices/lab_pin.sym} 920 -80 0 1 {name=l35 lab=HP}
C {devices/lab_pin.sym} 920 -60 0 1 {name=l36 lab=HN}
C {devices/lab_pin.sym} 800 -120 0 1 {name=l37 lab=VCC}
C {devices/lab_pin.sym} 800 120 0 1 {name=l38 lab=GND}
C {oa.sym} 1200 0 0 0 {name=xoa}
C {devices/lab_pin.sym} 1080 -80 0 0 {name=l39 lab=HP}
C {devices/lab_pin.sym} 1080 -60 0 0 {name=l40 lab=HN}
C {devices/lab_pin.sym} 1080 -40 0 0 {name=l41 lab=VBN}
C {devices/lab_pin.sym} 1080 -20 0 0 {name=l42 lab=VBP}
C {devices/lab_pin.sym} 1320 -80 0 1 {name=l43 lab=OUTP}
C {devices/lab_pin.sym} 1320 -60 0 1 {name=l44 lab=OUTN}
C {devices/lab_pin.sym} 1200 -120 0 1 {name=l45 lab=VCC}
C {devices/lab_pin.sym} 1200 120 0 1 {name=l46 lab=GND}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -400 -140 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -400 -110 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=CLKP}
C {devices/ipin.sym} -400 -50 0 0 {name=p6 lab=CLKN}
C {devices/opin.sym} -400 -20 0 0 {name=p7 lab=VCM}
C {devices/ipin.sym} -400 10 0 0 {name=p8 lab=IREF}
C {devices/ipin.sym} -400 40 0 0 {name=p9 lab=OFS[5:0]}
C {devices/ipin.sym} -400 70 0 0 {name=p10 lab=GAIN[4:0]}
C {devices/iopin.sym} -400 100 0 0 {name=p11 lab=VCC}
C {devices/iopin.sym} -400 130 0 0 {name=p12 lab=GND}
C {devices/capa.sym} 2000 0 0 0 {name=Cwire_TRKP m=1 value=30f}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=lw4a lab=TRKP}
C {devices/lab_pin.sym} 2000 30 0 0 {name=lw4b lab=GND}
C {devices/capa.sym} 2100 0 0 0 {name=Cwire_TRKN m=1 value=30f}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=lw5a lab=TRKN}
C {devices/lab_pin.sym} 2100 30 0 0 {name=lw5b lab=GND}
C {devices/capa.sym} 2200 0 0 0 {name=Cwire_MUTEP m=1 value=30f}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=lw6a lab=MUTEP}
C {devices/lab_pin.sym} 2200 30 0 0 {name=lw6b lab=GND}
C {devices/capa.sym} 2300 0 0 0 {name=Cwire_MUTEN m=1 value=30f}
C {devices/lab_pin.sym} 2300 -30 0 0 {name=lw7a lab=MUTEN}
C {devices/lab_pin.sym} 2300 30 0 0 {name=lw7b lab=GND}
C {devices/capa.sym} 2400 0 0 0 {name=Cwire_OUTP m=1 value=10f}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=lw8a lab=OUTP}
C {devices/lab_pin.sym} 2400 30 0 0 {name=lw8b lab=GND}
C {devices/capa.sym} 2500 0 0 0 {name=Cwire_OUTN m=1 value=10f}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=lw9a lab=OUTN}
C {devices/lab_pin.sym} 2500 30 0 0 {name=lw9b lab=GND}
T {Capacitors Cwire_* are estimated wire loads of the routing between blocks. AP, AN, HP and HN carry none: their wiring inside the core comes from its extracted layout, and the routing from the ia and to the oa is not estimated.} 1600 -120 0 0 0.3 0.3 {}
