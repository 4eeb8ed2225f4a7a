HR front-end noise at 1 kHz, both sides, referred to the differential microphone source

* supplies, IREF mirror and the HR bias
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref nref 0 0.5u
XMR nref nref vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMO iref nref vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vmode mode 0 {vddd}
xbias iref mode bias prbias vdda vddd 0 vcasc bypass_b biasgen
Vsettle settle 0 0

* differential microphone source
Vin src 0 dc 0 ac 1
Esrc_p mic_p 0 src 0 0.5
Esrc_n mic_n 0 src 0 -0.5

* both backplates and their pseudo-resistors
Cmic_p mic_p gate_p 1.5p
Cpad_p gate_p 0 0.3p
xres_p bias gate_p prbias settle mode vddd 0 pseudores
Cmic_n mic_n gate_n 1.5p
Cpad_n gate_n 0 0.3p
xres_n bias gate_n prbias settle mode vddd 0 pseudores

* the drawn core: both followers with their rsil, and both rings
xcore gate_p gate_n
+ tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19 tp20
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19 tn20
+ vring_p vring_n vdda 0 drain_p drain_n 0 vco_core
xcas_p vdda drain_p vcasc bypass_b cascode
xcas_n vdda drain_n vcasc bypass_b cascode

* A ring has no DC operating point that stands for it running. Every tap is
* held at its ring's supply, so each PMOS is off with no drain voltage and the
* rings neither draw current nor pass noise to VRING; the ring's own noise is
* counted in its phase noise, not here.
Etp0 tp0 0 vring_p 0 1
Etp1 tp1 0 vring_p 0 1
Etp2 tp2 0 vring_p 0 1
Etp3 tp3 0 vring_p 0 1
Etp4 tp4 0 vring_p 0 1
Etp5 tp5 0 vring_p 0 1
Etp6 tp6 0 vring_p 0 1
Etp7 tp7 0 vring_p 0 1
Etp8 tp8 0 vring_p 0 1
Etp9 tp9 0 vring_p 0 1
Etp10 tp10 0 vring_p 0 1
Etp11 tp11 0 vring_p 0 1
Etp12 tp12 0 vring_p 0 1
Etp13 tp13 0 vring_p 0 1
Etp14 tp14 0 vring_p 0 1
Etp15 tp15 0 vring_p 0 1
Etp16 tp16 0 vring_p 0 1
Etp17 tp17 0 vring_p 0 1
Etp18 tp18 0 vring_p 0 1
Etp19 tp19 0 vring_p 0 1
Etp20 tp20 0 vring_p 0 1
Etn0 tn0 0 vring_n 0 1
Etn1 tn1 0 vring_n 0 1
Etn2 tn2 0 vring_n 0 1
Etn3 tn3 0 vring_n 0 1
Etn4 tn4 0 vring_n 0 1
Etn5 tn5 0 vring_n 0 1
Etn6 tn6 0 vring_n 0 1
Etn7 tn7 0 vring_n 0 1
Etn8 tn8 0 vring_n 0 1
Etn9 tn9 0 vring_n 0 1
Etn10 tn10 0 vring_n 0 1
Etn11 tn11 0 vring_n 0 1
Etn12 tn12 0 vring_n 0 1
Etn13 tn13 0 vring_n 0 1
Etn14 tn14 0 vring_n 0 1
Etn15 tn15 0 vring_n 0 1
Etn16 tn16 0 vring_n 0 1
Etn17 tn17 0 vring_n 0 1
Etn18 tn18 0 vring_n 0 1
Etn19 tn19 0 vring_n 0 1
Etn20 tn20 0 vring_n 0 1

* the rings' mean HR supply current, noiseless
Rring_p vring_p 0 14.3k noisy=0
Rring_n vring_n 0 14.3k noisy=0

* KLU breaks .noise
.option sparse

* the noise plot goes to noise.raw; vcoadc.noise groups its device terms by the
* core's connections, which the extraction's device names do not carry
.control
set num_threads=1
noise v(vring_p, vring_n) Vin lin 1 1k 1k 1
setplot noise1
set filetype=ascii
write noise.raw
.endc
.end
