* pa_driver: class-AB common-source driver

.subckt pa_driver gd dd vss

* 160 um, 32 fingers of 5 um: 6 mA from a 2-finger vb_drv diode at 1:16
XM1 dd gd vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32
+ ad=22.4 as=23.9 pd=168.96 ps=179.56

.ends pa_driver
