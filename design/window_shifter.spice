* ==============================================================================
* window_shifter.spice  pump gate windows that park at vss
* ==============================================================================
* A window falls to vss when its own phase ends and goes on to vneg only when
* the other window opens, so vneg supplies the last |vneg| of each fall. The
* vss path of each window is enabled by its park node, high from the rise of
* its own phase until the other phase rises and at vneg otherwise, because a
* gate driven from the logic at 0 V passes 3 to 30 nA from a node at vneg. The
* rising window takes the other window and the other park node to vneg. A
* stopped ring (gx = gy = 0, cap high) leaves wx parked at vss and wy at vneg.
.subckt window_shifter gx gy cap wx wy vneg vdd vss

* ------------------------------------------------------------------------------
* Phase inverters
* ------------------------------------------------------------------------------
* hvt pfets 1 um long and nfets 0.5 um, the input sizes of the level shifter
XPGX gxb  gx  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNGX gxb  gx  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.2268 as=0.2268 pd=1.92 ps=1.92
XPGY gyb  gy  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNGY gyb  gy  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.2268 as=0.2268 pd=1.92 ps=1.92
XPCB capb cap vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNCB capb cap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.2268 as=0.2268 pd=1.92 ps=1.92

* ------------------------------------------------------------------------------
* Window X, pull-ups in the n-well at vdd
* ------------------------------------------------------------------------------
* every 5 V device minimum, for the least charge per fall
XPWX wx    gxb  vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.0588 pd=1.42 ps=0.70
XPPX parkx gxb  vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.0588 as=0.0588 pd=0.70 ps=0.70
* parkx keeper, on while the ring rests between gx and gy (cap high)
XPHX parkx gy   keepx vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.0588 as=0.0588 pd=0.70 ps=0.70
XPKX keepx capb vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.0588 as=0.1218 pd=0.70 ps=1.42

* ------------------------------------------------------------------------------
* Window X, pull-downs in the isolated p-well at vneg
* ------------------------------------------------------------------------------
* wy takes wx and parkx to vneg and then holds them there at VGS = |vneg|.
XNPX parkx wy    vneg  vneg sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.0588 as=0.0588 pd=0.70 ps=0.70
XNHX wx    wy    vneg  vneg sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.0588 as=0.0588 pd=0.70 ps=0.70
* vss path, cut by gxb while gx is high and by parkx once wy rises
XNEX wx    parkx tiex  vneg sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.0588 as=0.0588 pd=0.70 ps=0.70
XNTX tiex  gxb   vss   vneg sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.0588 as=0.0588 pd=0.70 ps=0.70
* The falling wy at the end of gy couples wx and parkx 0.15 to 0.4 V below
* their weak hold. These dummies, gated by gyb and shorted across their
* channel, lift the two nodes back by about as much.
XNQWX wx   gyb   wx    vneg sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.0588 as=0.2352 pd=0.70 ps=2.80
XNQPX parkx gyb  parkx vneg sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.2394 pd=1.42 ps=2.82

* ------------------------------------------------------------------------------
* Window Y, pull-ups in the n-well at vdd
* ------------------------------------------------------------------------------
XPWY wy    gyb  vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.0588 pd=1.42 ps=0.70
XPPY parky gyb  vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.0588 as=0.0588 pd=0.70 ps=0.70
* parky keeper, on from the fall of cap inside gy until gx rises
XPHY parky gx   keepy vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.0588 as=0.0588 pd=0.70 ps=0.70
XPKY keepy cap  vdd   vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.0588 as=0.1218 pd=0.70 ps=1.42

* ------------------------------------------------------------------------------
* Window Y, pull-downs in the isolated p-well at vneg
* ------------------------------------------------------------------------------
XNPY parky wx    vneg  vneg sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.0588 as=0.1218 pd=0.70 ps=1.42
XNHY wy    wx    vneg  vneg sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.0588 as=0.0945 pd=0.70 ps=0.87
XNEY wy    parky tiey  vneg sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.0588 as=0.0588 pd=0.70 ps=0.70
XNTY tiey  gyb   vss   vneg sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.0588 as=0.1218 pd=0.70 ps=1.42
XNQWY wy   gxb   wy    vneg sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.0588 as=0.2352 pd=0.70 ps=2.80
XNQPY parky gxb  parky vneg sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.0588 as=0.2394 pd=0.70 ps=2.82

.ends window_shifter
