cb operating point at the bridge's peak current
.include ../spice/bias.spice
.include ../spice/cb.spice

vdd vdd 0 {vdd}

* bias from the bias cell, its ring output into a copy of the ring's input diode
xbias vdd 0 vdd ready ibcb ibring rep ibint bias
xlint ibint ibint 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vib ibcb ib 0
xmring ibring ibring 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vch ch 0 {vdd}
vchb chb 0 0
vchq chq 0 {vdd}
vchqb chqb 0 0
* vc1 about rep, the window that the integrator's amplifier holds it in
erep repx 0 rep 0 1
vout repx out 0
ip 0 inp 0
in 0 inn 0
vcell vdd vcell 0
xdut vcell 0 inp inn ch chb chq chqb ib out rep cb

.control
* cell supply with no bridge current, vc1 at mid-window
save i(vcell) i(vib) v(vdd) v(inp) v(rep) v(xdut.xcore.sa) v(xdut.xcore.dio) @n.xdut.xcore.xmka.nsg13_lv_nmos[ids]
op
let idd_ua = i(vcell) * 1e6
let ib_ua = i(vib) * 1e6
let vdio = v(xdut.xcore.dio)
let vrep = v(rep)
let vc1_low = vrep - 0.05
let vc1_high = vrep + 0.05
let ron_ch1 = (v(xdut.xcore.sa) - v(inp)) / @n.xdut.xcore.xmka.nsg13_lv_nmos[ids]

* each input at both bridge peaks, vc1 at both window ends
save v(inp) v(inn) v(xdut.xcore.dio)
save @n.xdut.xcore.xmsp.nsg13_lv_nmos[vds] @n.xdut.xcore.xmsp.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xmsn.nsg13_lv_nmos[vds] @n.xdut.xcore.xmsn.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xmka.nsg13_lv_nmos[vds] @n.xdut.xcore.xmka.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xmkb.nsg13_lv_nmos[vds] @n.xdut.xcore.xmkb.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xmp1.nsg13_lv_pmos[vds] @n.xdut.xcore.xmp1.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xmp2.nsg13_lv_pmos[vds] @n.xdut.xcore.xmp2.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xmkx.nsg13_lv_pmos[vds] @n.xdut.xcore.xmkx.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xmko.nsg13_lv_pmos[vds] @n.xdut.xcore.xmko.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xmip.nsg13_lv_pmos[vds] @n.xdut.xcore.xmip.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xmin.nsg13_lv_pmos[vds] @n.xdut.xcore.xmin.nsg13_lv_pmos[vdss]
dc ip -2u 2u 4u vout -0.05 0.05 0.1
let sink_p_1 = vecmin(@n.xdut.xcore.xmsp.nsg13_lv_nmos[vds] - @n.xdut.xcore.xmsp.nsg13_lv_nmos[vdss])
let sink_n_1 = vecmin(@n.xdut.xcore.xmsn.nsg13_lv_nmos[vds] - @n.xdut.xcore.xmsn.nsg13_lv_nmos[vdss])
let casc_a_1 = vecmin(@n.xdut.xcore.xmka.nsg13_lv_nmos[vds] - @n.xdut.xcore.xmka.nsg13_lv_nmos[vdss])
let casc_b_1 = vecmin(@n.xdut.xcore.xmkb.nsg13_lv_nmos[vds] - @n.xdut.xcore.xmkb.nsg13_lv_nmos[vdss])
let mir_1_1 = vecmin(@n.xdut.xcore.xmp1.nsg13_lv_pmos[vds] - @n.xdut.xcore.xmp1.nsg13_lv_pmos[vdss])
let mir_2_1 = vecmin(@n.xdut.xcore.xmp2.nsg13_lv_pmos[vds] - @n.xdut.xcore.xmp2.nsg13_lv_pmos[vdss])
let pcas_x_1 = vecmin(@n.xdut.xcore.xmkx.nsg13_lv_pmos[vds] - @n.xdut.xcore.xmkx.nsg13_lv_pmos[vdss])
let pcas_o_1 = vecmin(@n.xdut.xcore.xmko.nsg13_lv_pmos[vds] - @n.xdut.xcore.xmko.nsg13_lv_pmos[vdss])
let boost_p_1 = vecmin(@n.xdut.xcore.xmip.nsg13_lv_pmos[vds] - @n.xdut.xcore.xmip.nsg13_lv_pmos[vdss])
let boost_n_1 = vecmin(@n.xdut.xcore.xmin.nsg13_lv_pmos[vds] - @n.xdut.xcore.xmin.nsg13_lv_pmos[vdss])
let bridge_1 = vecmax(v(inp)) * (vecmax(v(inp)) ge vecmax(v(inn))) + vecmax(v(inn)) * (vecmax(v(inn)) gt vecmax(v(inp)))
let dio_1 = vecmin(v(xdut.xcore.dio))
let inp_lo_1 = vecmin(v(inp))
let inn_lo_1 = vecmin(v(inn))

dc in -2u 2u 4u vout -0.05 0.05 0.1
let sink_p_2 = vecmin(@n.xdut.xcore.xmsp.nsg13_lv_nmos[vds] - @n.xdut.xcore.xmsp.nsg13_lv_nmos[vdss])
let sink_n_2 = vecmin(@n.xdut.xcore.xmsn.nsg13_lv_nmos[vds] - @n.xdut.xcore.xmsn.nsg13_lv_nmos[vdss])
let casc_a_2 = vecmin(@n.xdut.xcore.xmka.nsg13_lv_nmos[vds] - @n.xdut.xcore.xmka.nsg13_lv_nmos[vdss])
let casc_b_2 = vecmin(@n.xdut.xcore.xmkb.nsg13_lv_nmos[vds] - @n.xdut.xcore.xmkb.nsg13_lv_nmos[vdss])
let mir_1_2 = vecmin(@n.xdut.xcore.xmp1.nsg13_lv_pmos[vds] - @n.xdut.xcore.xmp1.nsg13_lv_pmos[vdss])
let mir_2_2 = vecmin(@n.xdut.xcore.xmp2.nsg13_lv_pmos[vds] - @n.xdut.xcore.xmp2.nsg13_lv_pmos[vdss])
let pcas_x_2 = vecmin(@n.xdut.xcore.xmkx.nsg13_lv_pmos[vds] - @n.xdut.xcore.xmkx.nsg13_lv_pmos[vdss])
let pcas_o_2 = vecmin(@n.xdut.xcore.xmko.nsg13_lv_pmos[vds] - @n.xdut.xcore.xmko.nsg13_lv_pmos[vdss])
let boost_p_2 = vecmin(@n.xdut.xcore.xmip.nsg13_lv_pmos[vds] - @n.xdut.xcore.xmip.nsg13_lv_pmos[vdss])
let boost_n_2 = vecmin(@n.xdut.xcore.xmin.nsg13_lv_pmos[vds] - @n.xdut.xcore.xmin.nsg13_lv_pmos[vdss])
let bridge_2 = vecmax(v(inp)) * (vecmax(v(inp)) ge vecmax(v(inn))) + vecmax(v(inn)) * (vecmax(v(inn)) gt vecmax(v(inp)))
let dio_2 = vecmin(v(xdut.xcore.dio))
let inp_lo_2 = vecmin(v(inp))
let inn_lo_2 = vecmin(v(inn))

* worst of the two sweeps
let sat_sink_p = dc1.sink_p_1 * (dc1.sink_p_1 le sink_p_2) + sink_p_2 * (sink_p_2 lt dc1.sink_p_1)
let sat_sink_n = dc1.sink_n_1 * (dc1.sink_n_1 le sink_n_2) + sink_n_2 * (sink_n_2 lt dc1.sink_n_1)
let sat_casc_a = dc1.casc_a_1 * (dc1.casc_a_1 le casc_a_2) + casc_a_2 * (casc_a_2 lt dc1.casc_a_1)
let sat_casc_b = dc1.casc_b_1 * (dc1.casc_b_1 le casc_b_2) + casc_b_2 * (casc_b_2 lt dc1.casc_b_1)
let sat_mir_1 = dc1.mir_1_1 * (dc1.mir_1_1 le mir_1_2) + mir_1_2 * (mir_1_2 lt dc1.mir_1_1)
let sat_mir_2 = dc1.mir_2_1 * (dc1.mir_2_1 le mir_2_2) + mir_2_2 * (mir_2_2 lt dc1.mir_2_1)
let sat_pcas_x = dc1.pcas_x_1 * (dc1.pcas_x_1 le pcas_x_2) + pcas_x_2 * (pcas_x_2 lt dc1.pcas_x_1)
let sat_pcas_o = dc1.pcas_o_1 * (dc1.pcas_o_1 le pcas_o_2) + pcas_o_2 * (pcas_o_2 lt dc1.pcas_o_1)
let sat_boost_p = dc1.boost_p_1 * (dc1.boost_p_1 le boost_p_2) + boost_p_2 * (boost_p_2 lt dc1.boost_p_1)
let sat_boost_n = dc1.boost_n_1 * (dc1.boost_n_1 le boost_n_2) + boost_n_2 * (boost_n_2 lt dc1.boost_n_1)
let vbridge_max = dc1.bridge_1 * (dc1.bridge_1 ge bridge_2) + bridge_2 * (bridge_2 gt dc1.bridge_1)
let vbridge_min = dc1.inp_lo_1 * (dc1.inp_lo_1 le inn_lo_2) + inn_lo_2 * (inn_lo_2 lt dc1.inp_lo_1)
let vdio_min = dc1.dio_1 * (dc1.dio_1 le dio_2) + dio_2 * (dio_2 lt dc1.dio_1)
let idd_ua = op1.idd_ua
let ib_ua = op1.ib_ua
let vdio = op1.vdio
let ron_ch1 = op1.ron_ch1
let vc1_low = op1.vc1_low
let vc1_high = op1.vc1_high
let vrep = op1.vrep
print vbridge_max vbridge_min vdio_min
print sat_sink_p sat_sink_n sat_casc_a sat_casc_b sat_mir_1 sat_mir_2 sat_pcas_x sat_pcas_o sat_boost_p sat_boost_n
print idd_ua ib_ua vdio vrep ron_ch1 vc1_low vc1_high
.endc
.end
