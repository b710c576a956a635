* ==============================================================================
* pwell_diode.spice  isolated p-well to deep n-well junction
* ==============================================================================
* The kit's sky130_fd_pr__model__parasitic__diode_pw2dn scales its series
* resistance down by the area, to about 2e-12 Ohm for a few hundred um2. That
* leaves the matrix ill-conditioned, and the source that feeds the well reads
* exactly zero current while the junction itself conducts. This equivalent
* keeps the kit's junction, sidewall, saturation and breakdown parameters and
* its corner switches, and drops the series resistance.

.subckt pwell_diode pwell nwell area=1 perim=1
D1 pwell nwell pwell_dnw area={area} pj={perim}
.model pwell_dnw d level=3 tlevc=1
+ cj={sw_pw_dnw_cj*1e-12}   mj=0.33982   pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj}   mjsw=0.23357   php=0.5348
+ cta=0.0016157   ctp=0.0008   tpb=0.0025003   tphp=0.001675
+ js=1.4693e-017   jsw=7.41e-018   n=1.0791   eg=1.17   xti=3.0   tref=30
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))}   ibv=0.00106
.ends pwell_diode
