v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
sf_matrix.sch
S3BF switch matrix with level-shifting drivers
------------------------------------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 0 0 0 {name=MPPOR W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum, drives six
small gates} 85 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l1 lab=vs}
C {devices/lab_pin.sym} 60 0 0 1 {name=l2 lab=vs}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 0 0 0 {name=MNPOR W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum} 385 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 360 30 0 1 {name=l3 lab=gnd}
C {devices/lab_pin.sym} 360 0 0 1 {name=l4 lab=gnd}
C {xschem/sf_drv.sym} 1020 0 0 0 {name=xdrv_sa1}
C {devices/lab_pin.sym} 920 -60 0 0 {name=l6 lab=vs}
C {devices/lab_pin.sym} 920 -40 0 0 {name=l7 lab=vdd18}
C {devices/lab_pin.sym} 920 -20 0 0 {name=l8 lab=gnd}
C {xschem/sf_boot.sym} 1420 0 0 0 {name=xboot_sa1}
C {devices/lab_pin.sym} 1320 -60 0 0 {name=l9 lab=vs}
C {devices/lab_pin.sym} 1320 -40 0 0 {name=l10 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1740 0 0 0 {name=MSN_sa1 W=1000 L=0.5 nf=50 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {bootstrapped NMOS in
place of the TG: 0.86 VS
of drive at any terminal
voltage, 6.6 ohm at mid-
rail at VS 2.0 V, ss, 0
C, where the TG had 374
ohm; 2.3 ohm at VS 4 V,
tt} 1785 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1760 0 0 1 {name=l11 lab=gnd}
C {xschem/sf_drv.sym} 2420 0 0 0 {name=xdrv_sa2}
C {devices/lab_pin.sym} 2320 -60 0 0 {name=l13 lab=vs}
C {devices/lab_pin.sym} 2320 -40 0 0 {name=l14 lab=vdd18}
C {devices/lab_pin.sym} 2320 -20 0 0 {name=l15 lab=gnd}
C {xschem/sf_boot.sym} 2820 0 0 0 {name=xboot_sa2}
C {devices/lab_pin.sym} 2720 -60 0 0 {name=l16 lab=vs}
C {devices/lab_pin.sym} 2720 -40 0 0 {name=l17 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3140 0 0 0 {name=MSN_sa2 W=1000 L=0.5 nf=50 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {bootstrapped NMOS in
place of the TG: 0.86 VS
of drive at any terminal
voltage, 6.6 ohm at mid-
rail at VS 2.0 V, ss, 0
C, where the TG had 374
ohm; 2.3 ohm at VS 4 V,
tt} 3185 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3160 0 0 1 {name=l18 lab=gnd}
C {xschem/sf_drv.sym} 3820 0 0 0 {name=xdrv_sb1}
C {devices/lab_pin.sym} 3720 -60 0 0 {name=l20 lab=vs}
C {devices/lab_pin.sym} 3720 -40 0 0 {name=l21 lab=vdd18}
C {devices/lab_pin.sym} 3720 -20 0 0 {name=l22 lab=gnd}
C {xschem/sf_boot.sym} 4220 0 0 0 {name=xboot_sb1}
C {devices/lab_pin.sym} 4120 -60 0 0 {name=l23 lab=vs}
C {devices/lab_pin.sym} 4120 -40 0 0 {name=l24 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4540 0 0 0 {name=MSN_sb1 W=1000 L=0.5 nf=50 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {bootstrapped NMOS in
place of the TG: 0.86 VS
of drive at any terminal
voltage, 6.6 ohm at mid-
rail at VS 2.0 V, ss, 0
C, where the TG had 374
ohm; 2.3 ohm at VS 4 V,
tt} 4585 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4560 0 0 1 {name=l25 lab=gnd}
C {xschem/sf_drv.sym} 5220 0 0 0 {name=xdrv_sb2}
C {devices/lab_pin.sym} 5120 -60 0 0 {name=l27 lab=vs}
C {devices/lab_pin.sym} 5120 -40 0 0 {name=l28 lab=vdd18}
C {devices/lab_pin.sym} 5120 -20 0 0 {name=l29 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5540 0 0 0 {name=MSN_sb2 W=1000 L=0.5 nf=50 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1000 um for 2.7 ohm at
VS/3, VS 4 V, tt} 5585 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5560 0 0 1 {name=l30 lab=gnd}
C {xschem/sf_drv.sym} 6220 0 0 0 {name=xdrv_sc1}
C {devices/lab_pin.sym} 6120 -60 0 0 {name=l32 lab=vs}
C {devices/lab_pin.sym} 6120 -40 0 0 {name=l33 lab=vdd18}
C {devices/lab_pin.sym} 6120 -20 0 0 {name=l34 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6540 0 0 0 {name=MSN_sc1 W=600 L=0.5 nf=30 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {600 um for 3.0 ohm near
ground, VS 4 V, tt; gate
bootstrapped over pz_n,
which lifts to VS/2 while
CB is nearly empty} 6585 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 6560 0 0 1 {name=l35 lab=gnd}
C {xschem/sf_drv.sym} 7220 0 0 0 {name=xdrv_sc2}
C {devices/lab_pin.sym} 7120 -60 0 0 {name=l37 lab=vs}
C {devices/lab_pin.sym} 7120 -40 0 0 {name=l38 lab=vdd18}
C {devices/lab_pin.sym} 7120 -20 0 0 {name=l39 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7540 0 0 0 {name=MSN_sc2 W=600 L=0.5 nf=30 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {600 um as sc1; gate
bootstrapped over pz_p} 7585 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 7560 0 0 1 {name=l40 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8140 0 0 0 {name=MSSP_A W=10 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matched pair, carries
only the comparator
input} 8185 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 8160 0 0 1 {name=l42 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8440 0 0 0 {name=MSSP_B W=10 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {matched pair} 8485 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 8460 0 0 1 {name=l43 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8740 0 0 0 {name=MSSN_A W=10 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drop of sc1 in config A} 8785 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 8760 0 0 1 {name=l44 lab=gnd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9040 0 0 0 {name=MSSN_B W=10 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drop of sc2 in config B} 9085 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 9060 0 0 1 {name=l45 lab=gnd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 11500 0 0 0 {name=MPCL_a W=100 L=0.5 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clamp to VS, off: a step that
ends with current still flowing
leaves the inductor no path up
in the dead time, and an NMOS
switch has no junction to VS} 11545 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 11520 -30 0 1 {name=l62 lab=vs}
C {devices/lab_pin.sym} 11520 0 0 1 {name=l63 lab=vs}
C {devices/lab_pin.sym} 11480 0 0 0 {name=l64 lab=vs}
C {devices/lab_pin.sym} 11520 30 0 1 {name=l65 lab=lx_a}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 11800 0 0 0 {name=MPCL_b W=100 L=0.5 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {the same for lx_b} 11845 -28 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 11820 -30 0 1 {name=l66 lab=vs}
C {devices/lab_pin.sym} 11820 0 0 1 {name=l67 lab=vs}
C {devices/lab_pin.sym} 11780 0 0 0 {name=l68 lab=vs}
C {devices/lab_pin.sym} 11820 30 0 1 {name=l69 lab=lx_b}
N 920 0 870 0 {lab=por_n}
N 920 20 860 20 {lab=por}
N 920 40 850 40 {lab=en_sa1}
N 1120 -60 1140 -60 {lab=drv_sa1}
N 1320 -20 1280 -20 {lab=drv_sa1}
N 1320 0 1270 0 {lab=pz_p}
N 1520 -60 1540 -60 {lab=g_sa1}
N 2320 0 2270 0 {lab=por_n}
N 2320 20 2260 20 {lab=por}
N 2320 40 2250 40 {lab=en_sa2}
N 2520 -60 2540 -60 {lab=drv_sa2}
N 2720 -20 2680 -20 {lab=drv_sa2}
N 2720 0 2670 0 {lab=pz_n}
N 2920 -60 2940 -60 {lab=g_sa2}
N 3720 0 3670 0 {lab=por_n}
N 3720 20 3660 20 {lab=por}
N 3720 40 3650 40 {lab=en_sb1}
N 3920 -60 3940 -60 {lab=drv_sb1}
N 4120 -20 4080 -20 {lab=drv_sb1}
N 4120 0 4070 0 {lab=cb_p}
N 4320 -60 4340 -60 {lab=g_sb1}
N 5120 0 5070 0 {lab=por_n}
N 5120 20 5060 20 {lab=por}
N 5120 40 5050 40 {lab=en_sb2}
N 5320 -60 5340 -60 {lab=g_sb2}
N 6120 0 6070 0 {lab=por_n}
N 6120 20 6060 20 {lab=por}
N 6120 40 6050 40 {lab=en_sc1}
N 6320 -60 6340 -60 {lab=drv_sc1}
N 7120 0 7070 0 {lab=por_n}
N 7120 20 7060 20 {lab=por}
N 7120 40 7050 40 {lab=en_sc2}
N 7320 -60 7340 -60 {lab=drv_sc2}
N 60 30 60 120 {lab=por}
N 360 -30 360 -120 {lab=por}
N 860 20 860 -120 {lab=por}
N 2260 20 2260 -120 {lab=por}
N 3660 20 3660 -120 {lab=por}
N 5060 20 5060 -120 {lab=por}
N 6060 20 6060 -120 {lab=por}
N 7060 20 7060 -120 {lab=por}
N 11140 -120 11140 120 {lab=por}
N -200 -120 360 -120 {lab=por}
N 360 -120 640 -120 {lab=por}
N 640 -120 860 -120 {lab=por}
N 860 -120 2260 -120 {lab=por}
N 2260 -120 3660 -120 {lab=por}
N 3660 -120 5060 -120 {lab=por}
N 5060 -120 6060 -120 {lab=por}
N 6060 -120 7060 -120 {lab=por}
N 7060 -120 11140 -120 {lab=por}
N 60 120 11140 120 {lab=por}
N 20 0 20 -140 {lab=por_n}
N 320 0 320 -140 {lab=por_n}
N 870 0 870 -140 {lab=por_n}
N 2270 0 2270 -140 {lab=por_n}
N 3670 0 3670 -140 {lab=por_n}
N 5070 0 5070 -140 {lab=por_n}
N 6070 0 6070 -140 {lab=por_n}
N 7070 0 7070 -140 {lab=por_n}
N -200 -140 20 -140 {lab=por_n}
N 20 -140 320 -140 {lab=por_n}
N 320 -140 870 -140 {lab=por_n}
N 870 -140 2270 -140 {lab=por_n}
N 2270 -140 3670 -140 {lab=por_n}
N 3670 -140 5070 -140 {lab=por_n}
N 5070 -140 6070 -140 {lab=por_n}
N 6070 -140 7070 -140 {lab=por_n}
N 850 40 850 -160 {lab=en_sa1}
N -200 -160 850 -160 {lab=en_sa1}
N 1140 -60 1140 -180 {lab=drv_sa1}
N 1280 -20 1280 -180 {lab=drv_sa1}
N -200 -180 1140 -180 {lab=drv_sa1}
N 1140 -180 1280 -180 {lab=drv_sa1}
N 1270 0 1270 -200 {lab=pz_p}
N 1760 30 1760 140 {lab=pz_p}
N 7560 30 7560 140 {lab=pz_p}
N 9060 -30 9060 -200 {lab=pz_p}
N 11160 -200 11160 140 {lab=pz_p}
N -200 -200 1270 -200 {lab=pz_p}
N 1270 -200 9060 -200 {lab=pz_p}
N 9060 -200 9670 -200 {lab=pz_p}
N 9670 -200 10540 -200 {lab=pz_p}
N 10540 -200 11160 -200 {lab=pz_p}
N 1760 140 7560 140 {lab=pz_p}
N 7560 140 11160 140 {lab=pz_p}
N 1540 -60 1540 -220 {lab=g_sa1}
N 1720 0 1720 -220 {lab=g_sa1}
N -200 -220 1540 -220 {lab=g_sa1}
N 1540 -220 1720 -220 {lab=g_sa1}
N 1760 -30 1760 -240 {lab=lx_a}
N 3160 -30 3160 -240 {lab=lx_a}
N -200 -240 1760 -240 {lab=lx_a}
N 1760 -240 3160 -240 {lab=lx_a}
N 2250 40 2250 -260 {lab=en_sa2}
N -200 -260 2250 -260 {lab=en_sa2}
N 2540 -60 2540 -280 {lab=drv_sa2}
N 2680 -20 2680 -280 {lab=drv_sa2}
N -200 -280 2540 -280 {lab=drv_sa2}
N 2540 -280 2680 -280 {lab=drv_sa2}
N 2670 0 2670 -300 {lab=pz_n}
N 3160 30 3160 160 {lab=pz_n}
N 5560 30 5560 160 {lab=pz_n}
N 6560 30 6560 160 {lab=pz_n}
N 8760 -30 8760 -300 {lab=pz_n}
N 11180 -300 11180 160 {lab=pz_n}
N -200 -300 2670 -300 {lab=pz_n}
N 2670 -300 8760 -300 {lab=pz_n}
N 8760 -300 9270 -300 {lab=pz_n}
N 9270 -300 10840 -300 {lab=pz_n}
N 10840 -300 11180 -300 {lab=pz_n}
N 3160 160 5560 160 {lab=pz_n}
N 5560 160 6560 160 {lab=pz_n}
N 6560 160 11180 160 {lab=pz_n}
N 2940 -60 2940 -320 {lab=g_sa2}
N 3120 0 3120 -320 {lab=g_sa2}
N -200 -320 2940 -320 {lab=g_sa2}
N 2940 -320 3120 -320 {lab=g_sa2}
N 3650 40 3650 -340 {lab=en_sb1}
N -200 -340 3650 -340 {lab=en_sb1}
N 3940 -60 3940 -360 {lab=drv_sb1}
N 4080 -20 4080 -360 {lab=drv_sb1}
N -200 -360 3940 -360 {lab=drv_sb1}
N 3940 -360 4080 -360 {lab=drv_sb1}
N 4070 0 4070 -380 {lab=cb_p}
N 4560 30 4560 180 {lab=cb_p}
N 11200 -380 11200 180 {lab=cb_p}
N -200 -380 4070 -380 {lab=cb_p}
N 4070 -380 9940 -380 {lab=cb_p}
N 9940 -380 11200 -380 {lab=cb_p}
N 4560 180 11200 180 {lab=cb_p}
N 4340 -60 4340 -400 {lab=g_sb1}
N 4520 0 4520 -400 {lab=g_sb1}
N -200 -400 4340 -400 {lab=g_sb1}
N 4340 -400 4520 -400 {lab=g_sb1}
N 4560 -30 4560 -420 {lab=lx_b}
N 5560 -30 5560 -420 {lab=lx_b}
N -200 -420 4560 -420 {lab=lx_b}
N 4560 -420 5560 -420 {lab=lx_b}
N 5050 40 5050 -440 {lab=en_sb2}
N -200 -440 5050 -440 {lab=en_sb2}
N 5340 -60 5340 -460 {lab=g_sb2}
N 5520 0 5520 -460 {lab=g_sb2}
N -200 -460 5340 -460 {lab=g_sb2}
N 5340 -460 5520 -460 {lab=g_sb2}
N 6050 40 6050 -480 {lab=en_sc1}
N -200 -480 6050 -480 {lab=en_sc1}
N 6340 -60 6340 -500 {lab=drv_sc1}
N 6520 0 6520 -580 {lab=g_sns_a}
N 8120 0 8120 -580 {lab=g_sns_a}
N 8720 0 8720 -580 {lab=g_sns_a}
N -200 -500 6340 -500 {lab=drv_sc1}
N 6340 -500 9260 -500 {lab=drv_sc1}
N 6560 -30 6560 -520 {lab=cb_n}
N 7560 -30 7560 -520 {lab=cb_n}
N 8160 -30 8160 -520 {lab=cb_n}
N 8460 -30 8460 -520 {lab=cb_n}
N -200 -520 6560 -520 {lab=cb_n}
N 6560 -520 7560 -520 {lab=cb_n}
N 7560 -520 8160 -520 {lab=cb_n}
N 8160 -520 8460 -520 {lab=cb_n}
N 7050 40 7050 -540 {lab=en_sc2}
N -200 -540 7050 -540 {lab=en_sc2}
N 7340 -60 7340 -560 {lab=drv_sc2}
N 7520 0 7520 -600 {lab=g_sns_b}
N 8420 0 8420 -600 {lab=g_sns_b}
N 9020 0 9020 -600 {lab=g_sns_b}
N -200 -560 7340 -560 {lab=drv_sc2}
N 7340 -560 9660 -560 {lab=drv_sc2}
N 8160 30 8160 200 {lab=sns_p}
N 8460 30 8460 200 {lab=sns_p}
N -200 200 8160 200 {lab=sns_p}
N 8160 200 8460 200 {lab=sns_p}
N 8760 30 8760 220 {lab=sns_n}
N 9060 30 9060 220 {lab=sns_n}
N -200 220 8760 220 {lab=sns_n}
N 8760 220 9060 220 {lab=sns_n}
N 9300 -20 9260 -20 {lab=drv_sc1}
N 9260 -20 9260 -500 {lab=drv_sc1}
N 9300 0 9270 0 {lab=pz_n}
N 9270 0 9270 -300 {lab=pz_n}
N 9500 -60 9520 -60 {lab=g_sns_a}
N 9520 -60 9520 -580 {lab=g_sns_a}
N 6520 -580 8120 -580 {lab=g_sns_a}
N 8120 -580 8720 -580 {lab=g_sns_a}
N 8720 -580 9520 -580 {lab=g_sns_a}
N 9700 -20 9660 -20 {lab=drv_sc2}
N 9660 -20 9660 -560 {lab=drv_sc2}
N 9700 0 9670 0 {lab=pz_p}
N 9670 0 9670 -200 {lab=pz_p}
N 9900 -60 9920 -60 {lab=g_sns_b}
N 9920 -60 9920 -600 {lab=g_sns_b}
N 7520 -600 8420 -600 {lab=g_sns_b}
N 8420 -600 9020 -600 {lab=g_sns_b}
N 9020 -600 9920 -600 {lab=g_sns_b}
C {xschem/sf_boot.sym} 9400 0 0 0 {name=xboot_sns_a}
C {devices/lab_pin.sym} 9300 -60 0 0 {name=l70 lab=vs}
C {devices/lab_pin.sym} 9300 -40 0 0 {name=l71 lab=gnd}
T {drives sc1 and the A sense
gates; 14 pF on 620 um of
gate holds 0.87 to 0.92 VS
over pz_n at VS/2} 9330 40 0 0 0.15 0.15 {}
C {xschem/sf_boot.sym} 9800 0 0 0 {name=xboot_sns_b}
C {devices/lab_pin.sym} 9700 -60 0 0 {name=l72 lab=vs}
C {devices/lab_pin.sym} 9700 -40 0 0 {name=l73 lab=gnd}
T {the same for sc2 over pz_p} 9730 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 8120 -580 0 0 {name=l74 lab=g_sns_a}
C {devices/lab_pin.sym} 8420 -600 0 0 {name=l75 lab=g_sns_b}
C {devices/iopin.sym} -400 -540 0 0 {name=p1 lab=vs}
C {devices/iopin.sym} -400 -520 0 0 {name=p2 lab=vdd18}
C {devices/iopin.sym} -400 -500 0 0 {name=p3 lab=gnd}
C {devices/ipin.sym} -200 -140 0 0 {name=p4 lab=por_n}
C {devices/iopin.sym} -200 -200 0 0 {name=p5 lab=pz_p}
C {devices/iopin.sym} -200 -300 0 0 {name=p6 lab=pz_n}
C {devices/iopin.sym} -200 -240 0 0 {name=p7 lab=lx_a}
C {devices/iopin.sym} -200 -420 0 0 {name=p8 lab=lx_b}
C {devices/iopin.sym} -200 -380 0 0 {name=p9 lab=cb_p}
C {devices/iopin.sym} -200 -520 0 0 {name=p10 lab=cb_n}
C {devices/ipin.sym} -200 -160 0 0 {name=p11 lab=en_sa1}
C {devices/ipin.sym} -200 -260 0 0 {name=p12 lab=en_sa2}
C {devices/ipin.sym} -200 -340 0 0 {name=p13 lab=en_sb1}
C {devices/ipin.sym} -200 -440 0 0 {name=p14 lab=en_sb2}
C {devices/ipin.sym} -200 -480 0 0 {name=p15 lab=en_sc1}
C {devices/ipin.sym} -200 -540 0 0 {name=p16 lab=en_sc2}
C {devices/opin.sym} -200 200 0 1 {name=p17 lab=sns_p}
C {devices/opin.sym} -200 220 0 1 {name=p18 lab=sns_n}
C {devices/lab_pin.sym} -200 -220 0 0 {name=l52 lab=g_sa1}
C {devices/lab_pin.sym} -200 -180 0 0 {name=l53 lab=drv_sa1}
C {devices/lab_pin.sym} -200 -320 0 0 {name=l54 lab=g_sa2}
C {devices/lab_pin.sym} -200 -500 0 0 {name=l55 lab=drv_sc1}
C {devices/lab_pin.sym} -200 -120 0 0 {name=l56 lab=por}
C {devices/lab_pin.sym} -200 -400 0 0 {name=l57 lab=g_sb1}
C {devices/lab_pin.sym} -200 -560 0 0 {name=l58 lab=drv_sc2}
C {devices/lab_pin.sym} -200 -360 0 0 {name=l59 lab=drv_sb1}
C {devices/lab_pin.sym} -200 -280 0 0 {name=l60 lab=drv_sa2}
C {devices/lab_pin.sym} -200 -460 0 0 {name=l61 lab=g_sb2}
