* OUTGAP energy split by block, all ones at 500 MHz, long range
* ============================================================================
* energy_split.sp    Supply energy of each block per pulse
* ============================================================================
.include cells/ring.spice
.include cells/buffer.spice
.include cells/edge_chain.spice
.include cells/glitch.spice
.include cells/attenuator.spice
.include cells/bias.spice
.include benches/conditions.spice

* ----------------------------------------------------------------------------
* Core with one supply a block
* ----------------------------------------------------------------------------
* The blocks and loads are those of the core, with each block's vdd brought
* out so that a zero-volt source can read its current.
.subckt outgap_split trigger enable range ring_tune glitch_tune rf_out vdd vss
+ vdd_edge vdd_glitch vdd_ring vdd_buffer vdd_bias

Xedge       trigger enable line gate_b fire_b run run_b active vdd_edge vss  edge_chain
Xglitch     fire_b glitch_tune range bias_p gate gate_b line vdd_glitch vss  glitch
Xring       run run_b ring_tune bias_p carrier vdd_ring vss                  ring
Xbuffer     carrier drive vdd_buffer vss                                     buffer
Xatten      drive gate gate_b rf_out vss                                     attenuator
Xbias       active bias_p vdd_bias vss                                       bias

* Supply decoupling
Xdecap1     vdd vss  cap_cmim   w=57.7u l=57.7u
Xdecap2     vdd vss  cap_cmim   w=57.7u l=57.7u
Xdecap3     vdd vss  cap_cmim   w=57.7u l=57.7u
Xdecap4     vdd vss  cap_cmim   w=57.7u l=57.7u

* Estimated wire loads
Xw_trigger  trigger      vss  cparasitic c=4f
Xw_enable   enable       vss  cparasitic c=4f
Xw_range    range        vss  cparasitic c=4f
Xw_rtune    ring_tune    vss  cparasitic c=4f
Xw_gtune    glitch_tune  vss  cparasitic c=4f
Xw_active   active       vss  cparasitic c=4f
Xw_run      run          vss  cparasitic c=6f
Xw_run_b    run_b        vss  cparasitic c=6f
Xw_fire_b   fire_b       vss  cparasitic c=4f
Xw_line     line         vss  cparasitic c=3f
Xw_carrier  carrier      vss  cparasitic c=2f
Xw_drive    drive        vss  cparasitic c=4f
Xw_gate     gate         vss  cparasitic c=4f
Xw_gate_b   gate_b       vss  cparasitic c=3f
Xw_bias_p   bias_p       vss  cparasitic c=5f
Xw_rf_out   rf_out       vss  cparasitic c=8f

.ends outgap_split

* ----------------------------------------------------------------------------
* Supply and pins
* ----------------------------------------------------------------------------
* Trigger edges are 100 ps from 10 to 90%. The tune sources pick the
* corner's trim for 4.3 GHz and a 900 ps glitch from vdd and the
* temperature; the tt pair is the one the energy bench's trim search finds.
Vsupply    supply          0            {vdd}
Rsupply    supply          vdd          {supply_ohm}

Vtrigger   trigger_source  0            PULSE({vdd} 0 1n 125p 125p 875p 2n 6)
Rtrigger   trigger_source  trigger      {source_ohm}
Venable    enable_source   0            {vdd}
Renable    enable_source   enable       {source_ohm}
Vrange     range_source    0            {vdd}
Rrange     range_source    range        {source_ohm}
Bring      ring_source     0            V = {vdd} > 1.23 ? 0.505 : ({vdd} < 1.17 ? (temper > 35 ? 0.79 : 0.81) : 0.674)
Rring      ring_source     ring_tune    {tune_ohm}
Bglitch    glitch_source   0            V = {vdd} > 1.23 ? 0.68 : ({vdd} < 1.17 ? (temper > 35 ? 0.885 : 0.91) : 0.795)
Rglitch    glitch_source   glitch_tune  {tune_ohm}

* ----------------------------------------------------------------------------
* Block supply sensing
* ----------------------------------------------------------------------------
Vedge      vdd             vdd_edge     0
Vglitch    vdd             vdd_glitch   0
Vring      vdd             vdd_ring     0
Vbuffer    vdd             vdd_buffer   0
Vbias      vdd             vdd_bias     0

Xcore      trigger enable range ring_tune glitch_tune rf_out vdd 0
+          vdd_edge vdd_glitch vdd_ring vdd_buffer vdd_bias outgap_split
Xport      rf_out 0 port_network

.control
set num_threads=1
tran 1p 13n

* ----------------------------------------------------------------------------
* Energy per pulse, pulses two to six
* ----------------------------------------------------------------------------
* The first pulse starts from the operating point, so it is left out.
let pulses = 5
foreach block edge glitch ring buffer bias
  let power = i(v$block) * v(vdd)
  meas tran energy integ power from=3n to=13n
  let block_pj = 1e12 * energy / pulses
  echo "$block: energy_pj =" $&block_pj
end
let power = -i(vsupply) * v(supply)
meas tran energy integ power from=3n to=13n
let total_pj = 1e12 * energy / pulses
echo "total: energy_pj =" $&total_pj

* ----------------------------------------------------------------------------
* Third window
* ----------------------------------------------------------------------------
* The carrier is timed over three periods after the first, to check the trim.
meas tran carrier_first when v(xcore.carrier)=0.6 rise=2 td=5.2n
meas tran carrier_last  when v(xcore.carrier)=0.6 rise=5 td=5.2n
let carrier_ghz = 3e-9 / (carrier_last - carrier_first)
echo "carrier: carrier_ghz =" $&carrier_ghz
meas tran run_up  when v(xcore.run)=0.6 rise=3
meas tran run_dn  when v(xcore.run)=0.6 fall=3
meas tran fb_dn   when v(xcore.fire_b)=0.6 fall=3
meas tran gate_dn when v(xcore.gate)=0.6 fall=3
.endc
.end
