arrayramp comparator for the model: input offset

* The comparator bench's method on a shorter clock: the input difference
* ramps up and down by one step a clock cycle, first in 2 mV steps, then in
* 0.1 mV steps around the coarse result. Up and down flips average out the
* hysteresis.
.param period=10n edge=1n steps=24 start=1.2u
.param ramp={steps*period}
.param center=0 span=0.048

* supply
vdd vdd 0 pwl(0 0 1u {vdd})

* clock through its driver resistance and line load
vclk clkd 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
rclk clkd clk 1k
cclk clk 0 20f

* input difference ramp around vdd/2
vp sp 0 pwl(0 {vdd/2} {start} {vdd/2+center/2-span/4} {start+ramp} {vdd/2+center/2+span/4} {start+2*ramp} {vdd/2+center/2-span/4})
vn sn 0 pwl(0 {vdd/2} {start} {vdd/2-center/2+span/4} {start+ramp} {vdd/2-center/2-span/4} {start+2*ramp} {vdd/2-center/2+span/4})

* source impedance and load of each OTA output
rp sp inp 1k
rn sn inn 1k
cp inp 0 1p
cn inn 0 1p

xdut vdd 0 inp inn clk out comparator
cout out 0 5f

.csparam vdd={vdd} period={period} steps={steps} start={start} ramp={ramp}
.tran 0.2n {start+2*ramp} 0 2n

.control
set num_threads=1
save v(out)
let threshold = vdd/2
let upfrom = start + 3*period
let downfrom = start + ramp + 3*period

* coarse ramps, 2 mV a step
let center = 0
let span = 0.048
run
meas tran coarse_up when v(out)=$&threshold rise=1 from=$&upfrom
meas tran coarse_down when v(out)=$&threshold fall=1 from=$&downfrom
let step = span/steps
let first = center - span/2
let top = center + span/2
let coarse = (first + step*floor((coarse_up - start)/period) + top - step*(floor((coarse_down - start)/period) - steps))/2

* fine ramps, 0.1 mV a step, centred on the coarse result
let center = coarse
let span = 0.0024
alterparam center=$&center
alterparam span=$&span
reset
run
meas tran fine_up when v(out)=$&threshold rise=1 from=$&upfrom
meas tran fine_down when v(out)=$&threshold fall=1 from=$&downfrom
let step = span/steps
let kup = floor((fine_up - start)/period)
let kdown = floor((fine_down - start)/period)
let offset_up = center - span/2 + step*kup - step/2
let offset_down = center + span/2 - step*(kdown - steps) + step/2

* offset in V and hysteresis in mV
let vos_cmp = (offset_up + offset_down)/2
let dbg_hysteresis_mv = 1000*(offset_up - offset_down)
print vos_cmp dbg_hysteresis_mv
quit
.endc

.end
