* Settled gate level of one channel: bias, pseudo-resistor and follower, the ring as a DC load
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref nref 0 0.5u
XMR nref nref vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO iref nref vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vmode mode 0 {hr*vddd}
Vsettle settle 0 0
xbias iref mode bias prbias vdda vddd 0 vcasc bypass_b biasgen
xres bias gate prbias settle mode vddd 0 pseudores
xcas vdda drain vcasc bypass_b cascode
xfol drain gate vring 0 follower
Rring vring 0 {rring}
