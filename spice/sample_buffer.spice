*==============================================================================
* sample_buffer.spice  Rail-to-rail unity-gain sample buffer, top level
*==============================================================================
* Leaf blocks, for benches run on one drawn block; a sign-off run with every
* block listed uses its own copies instead.
.include spice/bias_network.spice
.include spice/input_stage.spice
.include spice/summing_stage.spice
.include spice/output_stage.spice
.include spice/compensation.spice
.include spice/slew_boost.spice

.subckt sample_buffer vdd vss inp inn out en ibias

x1  vdd vss en ibias enb nbias pbias ncasc pcasc psum nab pab nshift pshift plift ndrop
+   ptop pbot ntop nbot ndeg bias_network
x2  vdd vss inp inn nbias pbias nshift pshift plift ndrop ptop pbot ntop nbot ndeg
+   sum_pa sum_pb sum_na sum_nb input_stage
x3  vdd vss sum_pa sum_pb sum_na sum_nb psum pcasc ncasc nab pab gate_p gate_n
+   summing_stage
x4  vdd vss gate_p gate_n nab pab en enb out
+   output_stage
x5  out gate_p gate_n vss
+   compensation
x6  vdd vss inp out gate_p gate_n en enb
+   slew_boost

.ends sample_buffer
