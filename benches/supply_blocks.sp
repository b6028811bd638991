* sample_buffer supply current of each block
*==============================================================================
* supply_blocks.sp  idle supply current block by block, follower at mid-rail
*==============================================================================
.include spice/sample_buffer.spice

.option method=gear reltol=1e-4

*------------------------------------------------------------------------------
* one supply source a block, bias and enable
*------------------------------------------------------------------------------
vbias   vdd_b   0       {vdd}
vinput  vdd_i   0       {vdd}
vsum    vdd_s   0       {vdd}
voutput vdd_o   0       {vdd}
vboost  vdd_x   0       {vdd}
vbench  bench   0       {vdd}
.param  ibias=10u
ibias   bench   ibias   dc {ibias}
rbias   bench   ibias   10meg
ven     enable  0       {vdd}
ren     enable  en      1k

*------------------------------------------------------------------------------
* blocks, wired as in sample_buffer.spice
*------------------------------------------------------------------------------
xb      vdd_b 0 en ibias enb nbias pbias ncasc pcasc psum nab pab nshift pshift plift ndrop
+       ptop pbot ntop nbot ndeg bias_network
xi      vdd_i 0 inp out nbias pbias nshift pshift plift ndrop ptop pbot ntop nbot ndeg
+       sum_pa sum_pb sum_na sum_nb input_stage
xs      vdd_s 0 sum_pa sum_pb sum_na sum_nb psum pcasc ncasc nab pab gate_p gate_n
+       summing_stage
xo      vdd_o 0 gate_p gate_n nab pab en enb out
+       output_stage
xc      out gate_p gate_n 0
+       compensation
xsb     vdd_x 0 inp out gate_p gate_n en enb
+       slew_boost

vsig    vsrc    0       {vdd/2}
rsig    vsrc    inp     1k
xload   out     0       cap_cmim  w=36.4u  l=36.4u

*------------------------------------------------------------------------------
* operating point
*------------------------------------------------------------------------------
.control
set num_threads=1
op

strcmp idle $curplot const
if $idle = 0
  echo Error: the operating point did not run
  quit 1
end
let error = abs(v(out) - v(vsrc))
if error > 0.01
  echo Error: the follower sits at $&v(out) V with the input at $&v(vsrc) V
  quit 1
end

let iq_bias_network_ua = -1e6 * i(vbias)
let iq_input_stage_ua = -1e6 * i(vinput)
let iq_summing_stage_ua = -1e6 * i(vsum)
let iq_output_stage_ua = -1e6 * i(voutput)
let iq_slew_boost_ua = -1e6 * i(vboost)
let iq_total_ua = iq_bias_network_ua + iq_input_stage_ua + iq_summing_stage_ua + iq_output_stage_ua + iq_slew_boost_ua
print iq_bias_network_ua iq_input_stage_ua iq_summing_stage_ua iq_output_stage_ua iq_slew_boost_ua iq_total_ua
.endc

.end
