* body-bias generator: p-well voltage as a fraction of a replica's VGS
.subckt bbgen ib vpw pw vdd vss

* vdd only ties the deep n-well of the replica and clamp wells in the layout, and carries no current
* in the netlist. All of the generator's current is ib.

* replica diode in the stage wells, 4 x 5 um like M3's fingers
* 22 uA at 1.1 uA/um, gm/ID 19.6 (tt); VGS 0.60 V (tt), 0.63 V (ss_0v9_0c), 0.56 V (ff_1v1_70c),
* falling 0.5 mV/K
xmreplica ib ib vss pw sky130_fd_pr__nfet_01v8 L=0.18 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* divider, 4 + 3 units of 4.7k, vpw = 3/7 of VGS
* 18 uA (tt); 6.6k to 8.6k at vpw, 44 to 70 ns with the three stage wells
xrupper1 ib upper1 vss sky130_fd_pr__res_high_po w=0.69 l=8.8
xrupper2 upper1 upper2 vss sky130_fd_pr__res_high_po w=0.69 l=8.8
xrupper3 upper2 upper3 vss sky130_fd_pr__res_high_po w=0.69 l=8.8
xrupper4 upper3 vpw vss sky130_fd_pr__res_high_po w=0.69 l=8.8
xrlower1 vpw lower1 vss sky130_fd_pr__res_high_po w=0.69 l=8.8
xrlower2 lower1 lower2 vss sky130_fd_pr__res_high_po w=0.69 l=8.8
xrlower3 lower2 vss vss sky130_fd_pr__res_high_po w=0.69 l=8.8

* junction clamp, fed through 1.5k
* Source and drain junctions together (71 um2, 518 um) about match the RF and replica source
* junctions on pw (78 um2, 575 um), so current forced into vpw beyond the divider splits about
* evenly. With all of ib (40 uA) forced into vpw at ff_1v1_70c the wells carry 3.8 uA.
* The clamp hangs on pw, not vpw, so that its junction current passes the same vpw to pw link as
* the wells' and the body current read there is the total.
xrclamp pw clamp vss sky130_fd_pr__res_high_po w=0.69 l=2
xmclamp vss vss vss clamp sky130_fd_pr__nfet_01v8 L=0.18 W=240 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5
.ends bbgen
