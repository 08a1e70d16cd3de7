v {xschem version=3.4.5 file_version=1.2
* cdac_sampler: written by plumb.schematic, edit the generator and not this file
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MSHN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l_20_170 lab=hold}
C {lab_pin.sym} -20 200 0 0 {name=l_-20_200 lab=SAMPLE}
C {lab_pin.sym} 20 230 0 1 {name=l_20_230 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l_20_200 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=MSHN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l_320_170 lab=track}
C {lab_pin.sym} 280 200 0 0 {name=l_280_200 lab=SAMPLE_B}
C {lab_pin.sym} 320 230 0 1 {name=l_320_230 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l_320_200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MKN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l_620_170 lab=keep_b}
C {lab_pin.sym} 580 200 0 0 {name=l_580_200 lab=track}
C {lab_pin.sym} 620 230 0 1 {name=l_620_230 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l_620_200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MBOT L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l_920_170 lab=cap_bottom}
C {lab_pin.sym} 880 200 0 0 {name=l_880_200 lab=release}
C {lab_pin.sym} 920 230 0 1 {name=l_920_230 lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l_920_200 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MRAMP L=0.85 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l_1220_170 lab=VIN}
C {lab_pin.sym} 1180 200 0 0 {name=l_1180_200 lab=gate}
C {lab_pin.sym} 1220 230 0 1 {name=l_1220_230 lab=cap_bottom}
C {lab_pin.sym} 1220 200 0 1 {name=l_1220_200 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=MSW1 L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l_1520_170 lab=VIN}
C {lab_pin.sym} 1480 200 0 0 {name=l_1480_200 lab=gate}
C {lab_pin.sym} 1520 230 0 1 {name=l_1520_230 lab=TOP}
C {lab_pin.sym} 1520 200 0 1 {name=l_1520_200 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=MSW2 L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l_1820_170 lab=VIN}
C {lab_pin.sym} 1780 200 0 0 {name=l_1780_200 lab=gate}
C {lab_pin.sym} 1820 230 0 1 {name=l_1820_230 lab=TOP}
C {lab_pin.sym} 1820 200 0 1 {name=l_1820_200 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 200 0 0 {name=MSW3 L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l_2120_170 lab=VIN}
C {lab_pin.sym} 2080 200 0 0 {name=l_2080_200 lab=gate}
C {lab_pin.sym} 2120 230 0 1 {name=l_2120_230 lab=TOP}
C {lab_pin.sym} 2120 200 0 1 {name=l_2120_200 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 200 0 0 {name=MDUM L=0.15 W=1.125 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l_2420_170 lab=TOP}
C {lab_pin.sym} 2380 200 0 0 {name=l_2380_200 lab=keep_b}
C {lab_pin.sym} 2420 230 0 1 {name=l_2420_230 lab=TOP}
C {lab_pin.sym} 2420 200 0 1 {name=l_2420_200 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -200 0 0 {name=MTPRE L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -170 0 1 {name=l_2720_-170 lab=timer}
C {lab_pin.sym} 2680 -200 0 0 {name=l_2680_-200 lab=track}
C {lab_pin.sym} 2720 -230 0 1 {name=l_2720_-230 lab=VREF}
C {lab_pin.sym} 2720 -200 0 1 {name=l_2720_-200 lab=VREF}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 200 0 0 {name=MTIMER L=8 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 170 0 1 {name=l_2720_170 lab=timer}
C {lab_pin.sym} 2680 200 0 0 {name=l_2680_200 lab=track}
C {lab_pin.sym} 2720 230 0 1 {name=l_2720_230 lab=VSS}
C {lab_pin.sym} 2720 200 0 1 {name=l_2720_200 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -200 0 0 {name=MDLYP L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -170 0 1 {name=l_3020_-170 lab=delay}
C {lab_pin.sym} 2980 -200 0 0 {name=l_2980_-200 lab=timer}
C {lab_pin.sym} 3020 -230 0 1 {name=l_3020_-230 lab=VREF}
C {lab_pin.sym} 3020 -200 0 1 {name=l_3020_-200 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=MDLYN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=l_3020_170 lab=delay}
C {lab_pin.sym} 2980 200 0 0 {name=l_2980_200 lab=timer}
C {lab_pin.sym} 3020 230 0 1 {name=l_3020_230 lab=VSS}
C {lab_pin.sym} 3020 200 0 1 {name=l_3020_200 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -200 0 0 {name=MRELP L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 -170 0 1 {name=l_3320_-170 lab=release}
C {lab_pin.sym} 3280 -200 0 0 {name=l_3280_-200 lab=delay}
C {lab_pin.sym} 3320 -230 0 1 {name=l_3320_-230 lab=VREF}
C {lab_pin.sym} 3320 -200 0 1 {name=l_3320_-200 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 3300 200 0 0 {name=MRELN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 170 0 1 {name=l_3320_170 lab=release}
C {lab_pin.sym} 3280 200 0 0 {name=l_3280_200 lab=delay}
C {lab_pin.sym} 3320 230 0 1 {name=l_3320_230 lab=VSS}
C {lab_pin.sym} 3320 200 0 1 {name=l_3320_200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -200 0 0 {name=MKP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -170 0 1 {name=l_3620_-170 lab=keep_b}
C {lab_pin.sym} 3580 -200 0 0 {name=l_3580_-200 lab=cap_bottom}
C {lab_pin.sym} 3620 -230 0 1 {name=l_3620_-230 lab=keep_series}
C {lab_pin.sym} 3620 -200 0 1 {name=l_3620_-200 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 3600 200 0 0 {name=MKN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 170 0 1 {name=l_3620_170 lab=keep_b}
C {lab_pin.sym} 3580 200 0 0 {name=l_3580_200 lab=cap_bottom}
C {lab_pin.sym} 3620 230 0 1 {name=l_3620_230 lab=VSS}
C {lab_pin.sym} 3620 200 0 1 {name=l_3620_200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -200 0 0 {name=MKIP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -170 0 1 {name=l_3920_-170 lab=keep}
C {lab_pin.sym} 3880 -200 0 0 {name=l_3880_-200 lab=keep_b}
C {lab_pin.sym} 3920 -230 0 1 {name=l_3920_-230 lab=VREF}
C {lab_pin.sym} 3920 -200 0 1 {name=l_3920_-200 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 3900 200 0 0 {name=MKIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 170 0 1 {name=l_3920_170 lab=keep}
C {lab_pin.sym} 3880 200 0 0 {name=l_3880_200 lab=keep_b}
C {lab_pin.sym} 3920 230 0 1 {name=l_3920_230 lab=VSS}
C {lab_pin.sym} 3920 200 0 1 {name=l_3920_200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -200 0 0 {name=MPRE L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -170 0 1 {name=l_4220_-170 lab=pass}
C {lab_pin.sym} 4180 -200 0 0 {name=l_4180_-200 lab=keep}
C {lab_pin.sym} 4220 -230 0 1 {name=l_4220_-230 lab=VREF}
C {lab_pin.sym} 4220 -200 0 1 {name=l_4220_-200 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 4200 200 0 0 {name=MFOLN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 170 0 1 {name=l_4220_170 lab=pass}
C {lab_pin.sym} 4180 200 0 0 {name=l_4180_200 lab=keep}
C {lab_pin.sym} 4220 230 0 1 {name=l_4220_230 lab=cap_bottom}
C {lab_pin.sym} 4220 200 0 1 {name=l_4220_200 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 -200 0 0 {name=MSHP1 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4520 -170 0 1 {name=l_4520_-170 lab=hold}
C {lab_pin.sym} 4480 -200 0 0 {name=l_4480_-200 lab=track}
C {lab_pin.sym} 4520 -230 0 1 {name=l_4520_-230 lab=VREF}
C {lab_pin.sym} 4520 -200 0 1 {name=l_4520_-200 lab=VREF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 -200 0 0 {name=MSHP2 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4820 -170 0 1 {name=l_4820_-170 lab=track}
C {lab_pin.sym} 4780 -200 0 0 {name=l_4780_-200 lab=hold}
C {lab_pin.sym} 4820 -230 0 1 {name=l_4820_-230 lab=VREF}
C {lab_pin.sym} 4820 -200 0 1 {name=l_4820_-200 lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -200 0 0 {name=MKP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 -170 0 1 {name=l_5120_-170 lab=keep_series}
C {lab_pin.sym} 5080 -200 0 0 {name=l_5080_-200 lab=track}
C {lab_pin.sym} 5120 -230 0 1 {name=l_5120_-230 lab=VREF}
C {lab_pin.sym} 5120 -200 0 1 {name=l_5120_-200 lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -200 0 0 {name=MFOLP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 -170 0 1 {name=l_5420_-170 lab=pass}
C {lab_pin.sym} 5380 -200 0 0 {name=l_5380_-200 lab=keep_b}
C {lab_pin.sym} 5420 -230 0 1 {name=l_5420_-230 lab=cap_bottom}
C {lab_pin.sym} 5420 -200 0 1 {name=l_5420_-200 lab=VREF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5700 -200 0 0 {name=MLIFT L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5720 -170 0 1 {name=l_5720_-170 lab=gate}
C {lab_pin.sym} 5680 -200 0 0 {name=l_5680_-200 lab=pass}
C {lab_pin.sym} 5720 -230 0 1 {name=l_5720_-230 lab=cap_top}
C {lab_pin.sym} 5720 -200 0 1 {name=l_5720_-200 lab=cap_top}
C {sky130_fd_pr/nfet_01v8.sym} 5700 200 0 0 {name=MDRN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5720 170 0 1 {name=l_5720_170 lab=gate}
C {lab_pin.sym} 5680 200 0 0 {name=l_5680_200 lab=pass}
C {lab_pin.sym} 5720 230 0 1 {name=l_5720_230 lab=cap_bottom}
C {lab_pin.sym} 5720 200 0 1 {name=l_5720_200 lab=cap_bottom}
C {sky130_fd_pr/pfet_01v8.sym} 6000 -200 0 0 {name=MCHG L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 -170 0 1 {name=l_6020_-170 lab=cap_top}
C {lab_pin.sym} 5980 -200 0 0 {name=l_5980_-200 lab=gate}
C {lab_pin.sym} 6020 -230 0 1 {name=l_6020_-230 lab=VREF}
C {lab_pin.sym} 6020 -200 0 1 {name=l_6020_-200 lab=cap_top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6300 600 0 0 {name=CB1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 6300 570 0 0 {name=l_6300_570 lab=cap_top}
C {lab_pin.sym} 6300 630 0 0 {name=l_6300_630 lab=cap_bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6400 600 0 0 {name=CB2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 6400 570 0 0 {name=l_6400_570 lab=cap_top}
C {lab_pin.sym} 6400 630 0 0 {name=l_6400_630 lab=cap_bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6500 600 0 0 {name=CB3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 6500 570 0 0 {name=l_6500_570 lab=cap_top}
C {lab_pin.sym} 6500 630 0 0 {name=l_6500_630 lab=cap_bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6600 600 0 0 {name=CB4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 6600 570 0 0 {name=l_6600_570 lab=cap_top}
C {lab_pin.sym} 6600 630 0 0 {name=l_6600_630 lab=cap_bottom}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6700 600 0 0 {name=CT1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 6700 570 0 0 {name=l_6700_570 lab=timer}
C {lab_pin.sym} 6700 630 0 0 {name=l_6700_630 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6800 600 0 0 {name=CR1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 6800 570 0 0 {name=l_6800_570 lab=cap_bottom}
C {lab_pin.sym} 6800 630 0 0 {name=l_6800_630 lab=VSS}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -200 -140 0 0 {name=p2 lab=TOP}
C {ipin.sym} -200 -80 0 0 {name=p3 lab=SAMPLE}
C {ipin.sym} -200 -20 0 0 {name=p4 lab=SAMPLE_B}
C {iopin.sym} -200 40 0 0 {name=p5 lab=VREF}
C {iopin.sym} -200 100 0 0 {name=p6 lab=VSS}
