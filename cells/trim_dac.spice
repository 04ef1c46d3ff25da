* Offset trim DAC, binary pMOS current steering

.include gates.spice

.subckt trim_dac vdd vss foldp foldn iref t0 t1 t2 t3 t4 t5 half

* unit reference, 35 unit fingers
xref iref iref vdd vdd sg13_lv_pmos w=21u l=9u ng=35 $ 1 uA in, 29 nA a finger, a step of 0.24 mV at tt and 0.31 mV at fast; long L for matching

* binary units
xu0 d0 iref vdd vdd sg13_lv_pmos w=0.6u l=9u ng=1 $ unit finger, 5.4 um2 keeps the mid-scale step within about 15 %
xu1 d1 iref vdd vdd sg13_lv_pmos w=1.2u l=9u ng=2
xu2 d2 iref vdd vdd sg13_lv_pmos w=2.4u l=9u ng=4
xu3 d3 iref vdd vdd sg13_lv_pmos w=4.8u l=9u ng=8
xu4 d4 iref vdd vdd sg13_lv_pmos w=9.6u l=9u ng=16
xu5 d5 iref vdd vdd sg13_lv_pmos w=19.2u l=9u ng=32

* half-step unit
* A code bit moves its unit from foldp to foldn, two units of difference, so
* one unit into foldp alone is half a step.
xh dh iref vdd vdd sg13_lv_pmos w=0.6u l=9u ng=1 $ one unit finger, matched to xu0

* row-end dummies of the mirror
xdr iref iref iref vdd sg13_lv_pmos w=1.2u l=9u ng=2

* bit drivers
xb0 t0 y0 yb0 vdd vss buf2
xb1 t1 y1 yb1 vdd vss buf2
xb2 t2 y2 yb2 vdd vss buf2
xb3 t3 y3 yb3 vdd vss buf2
xb4 t4 y4 yb4 vdd vss buf2
xb5 t5 y5 yb5 vdd vss buf2
xbh half yh ybh vdd vss buf2

* steering pairs, foldn raises V(outp)-V(outn)
xr0 foldn yb0 d0 vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 $ carries at most 1 uA, small for low charge on the folding node
xl0 foldp y0 d0 vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
xr1 foldn yb1 d1 vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
xl1 foldp y1 d1 vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
xr2 foldn yb2 d2 vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
xl2 foldp y2 d2 vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
xr3 foldn yb3 d3 vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
xl3 foldp y3 d3 vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
xr4 foldn yb4 d4 vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
xl4 foldp y4 d4 vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
xr5 foldn yb5 d5 vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
xl5 foldp y5 d5 vdd sg13_lv_pmos w=0.5u l=0.3u ng=1

* half unit to foldp during the search, else dumped
xhl foldp ybh dh vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
xhd vss yh dh vdd sg13_lv_pmos w=0.5u l=0.3u ng=1

.ends trim_dac
