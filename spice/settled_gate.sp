* Settled LP gate level at rest, from a copy of one channel: bias, pseudo-resistor
* and follower, with the ring as the follower bench's DC load
.subckt settled_gate PREF LEVEL VSUP VDIG VSS
xmirror iref PREF VSUP VSUP sg13_lv_pmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbias iref VSS bias prbias VSUP VDIG VSS vcasc bypass_b biasgen
xres bias gate prbias VSS VSS VDIG VSS pseudores
xcas VSUP drain vcasc bypass_b cascode
xfol drain gate vring VSS follower
rring vring VSS 215k
elevel LEVEL VSS gate VSS 1
.ends settled_gate
