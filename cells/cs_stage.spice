* common-source gain stage, sized by instance parameters
.subckt cs_stage g d pw vss ib wf=4 nrf=40 nrep=2

* rf device and its replica, fingers of equal width
xm1 d g vss well sky130_fd_pr__nfet_01v8 L=0.18 W={wf*nrf} nf={nrf}
+ ad={int((nrf+1)/2)*wf*0.29} as={int((nrf+2)/2)*wf*0.29}
+ pd={2*int((nrf+1)/2)*(wf+0.29)} ps={2*int((nrf+2)/2)*(wf+0.29)}
xmr ib ib vss well sky130_fd_pr__nfet_01v8 L=0.18 W={wf*nrep} nf={nrep}
+ ad={int((nrep+1)/2)*wf*0.29} as={int((nrep+2)/2)*wf*0.29}
+ pd={2*int((nrep+1)/2)*(wf+0.29)} ps={2*int((nrep+2)/2)*(wf+0.29)}

* replica node ac ground, gate feed 20k
xcb ib vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xrb ib g vss sky130_fd_pr__res_high_po w=0.35 l=20

* p-well feed, 2k x 2 pF = 4 ns
xrw pw well vss sky130_fd_pr__res_high_po w=0.35 l=1.2
xcw well vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ends cs_stage
