* Drain noise current of one ring stage, its output held at half the ring supply

* The output is held at mid-swing through a noiseless 1 Ohm sense resistor, so
* the output noise in V/rtHz reads the stage's noise current in A/rtHz. The
* input sits at one rail, so exactly one device conducts, as during an edge.
vring vring 0 {vring}
vin in 0 {vin}
vhold hold 0 dc {vring / 2} ac 1
rsense out hold 1 noisy=0
xstage in out vring 0 vco_stage

.option sparse
