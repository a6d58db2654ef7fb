* mixer_load: bench fixture, the on-chip mixer's input device as the LNA's load (the architecture,
* Cells and ports). Ideal 2 pF coupling; sg13_lv_nmos 16 um (8 x 2 um) x 0.13 um; gate biased at
* 0.5 V through a noiseless 5 kohm; drain held at 0.6 V by its own source, so its current is not
* the LNA's.
.subckt mixer_load in vss
cm in g 2p
rb g vb 5k noisy=0
vb vb vss 0.5
vd dm vss 0.6
xmm dm g vss vss sg13_lv_nmos l=0.13u w=16u ng=8 m=1
.ends mixer_load
