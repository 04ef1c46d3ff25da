arrayramp output noise estimate at gain 10, 800 k, 4 us
.include ../cells/bias.spice
.include ../cells/quiet_rail.spice
.include ../cells/sensor_mux.spice
.include ../cells/integrator.spice
.include ../cells/pga.spice

.param vdd=1.2

* supply and references
vdd vdd 0 {vdd}
vcm vcm0 0 dc 0.6 ac 1
rcm vcm0 vcmint 50
vdp vdp0 0 0.6
rdp vdp0 vdump 50

* Integrate configuration on channel 0. The sensor returns to 0.6 V here so
* that the operating point is the reset level instead of a rail; the small-
* signal circuit is the same. The bench resistor across C_INT gives the
* integrator a DC point and adds under 0.1 % of the sensor's current noise.
xbias1 vdd 0 ib_int ib_ota1 ib_rail ib_ref bias
xrail vdd 0 ib_rail ib_ref vq quiet_rail
xmd1 ib_ota1 ib_ota1 0 0 sg13_lv_nmos w=2u l=2u ng=1
rs0 sens0 vcmint 800k
cp0 sens0 0 10p
rs1 sens1 vdump 800k
rs2 sens2 vdump 800k
rs3 sens3 vdump 800k
cp1 sens1 0 10p
cp2 sens2 0 10p
cp3 sens3 0 10p
vsel0 sel0 0 {vdd}
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vlow low 0 0
xmux vdd 0 vq sens0 sens1 sens2 sens3 vdump force fb sel0 sel1 sel2 sel3 low sensor_mux
xint vdd 0 vq vcmint force fb fb vint ib_int low low low integrator
rdc vint force 1g
cload vint 0 5p

* Hold configuration of the PGA at gain 10. The virtual grounds and the CMFB
* node have no DC path of their own, so bench paths of 20 to 100 MOhm hold
* them where the switched-capacitor loops would; their noise lies below
* 10 kHz and is left out of the integration.
xbias2 vdd 0 ib_int2 ib_ota ib_rail2 ib_ref2 bias
xmd4 ib_rail2 ib_rail2 0 0 sg13_lv_nmos w=2u l=4u ng=1
xmd5 ib_ref2 ib_ref2 0 0 sg13_lv_nmos w=2u l=4u ng=1
xmd3 ib_int2 ib_int2 0 0 sg13_lv_nmos w=2u l=2u ng=1
vhigh high 0 {vdd}
vclk clk 0 0
xpga vdd 0 vq vin vcmint outp outn vgp vgn vgp vgn cmfb cmfb ib_ota
+ clk high high high high high low low low low low low high low hold pga
vin vin0 0 dc 0.7 ac 1
rin vin0 vin 200
bfp fp 0 v=v(xpga.vcmi)+0.5*(v(outn)-v(outp))
bfn fn 0 v=v(xpga.vcmi)+0.5*(v(outp)-v(outn))
rfp fp vgp 100meg
rfn fn vgn 100meg
bcm cmdc 0 v=0.5*(v(outp)+v(outn))-v(xpga.vcm)+v(xpga.vbpref)
rcmdc cmdc cmfb 20meg
cop outp 0 1p
con outn 0 1p

.control
set num_threads=1
noise v(vint) vcm dec 20 10 1g
setplot noise1
wrdata noise_integrator.txt onoise_spectrum
noise v(outp,outn) vin dec 20 10 1g
setplot noise3
wrdata noise_pga.txt onoise_spectrum
echo noise_done = 1
quit
.endc
.end
