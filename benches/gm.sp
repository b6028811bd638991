* sample_buffer input and summing gm
*==============================================================================
* gm.sp  pair currents, gm and shift chains over common mode
*==============================================================================
.include spice/sample_buffer.spice

.option method=gear reltol=1e-4

*------------------------------------------------------------------------------
* supply, bias and enable
*------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vbench  bench   0       {vdd}
.param  ibias=10u
ibias   bench   ibias   dc {ibias}
rbias   bench   ibias   10meg
cbias   bench   ibias   0.5p
ven     enable  0       {vdd}
ren     enable  en      1k

*------------------------------------------------------------------------------
* blocks, with ammeters between the pairs and the summing nodes
*------------------------------------------------------------------------------
xb      vdd 0 en ibias enb nbias pbias ncasc pcasc psum nab pab nshift pshift plift ndrop
+       ptop pbot ntop nbot bias_network
xi      vdd 0 inp inn nbias pbias nshift pshift plift ndrop ptop pbot ntop nbot
+       in_pa in_pb in_na in_nb input_stage
xs      vdd 0 sum_pa sum_pb sum_na sum_nb psum pcasc ncasc nab pab gate_p gate_n
+       summing_stage
xo      vdd 0 gate_p gate_n nab pab en enb out
+       output_stage
xc      out gate_p gate_n 0
+       compensation

vpa     sum_pa  in_pa   0
vpb     sum_pb  in_pb   0
vna     in_na   sum_na  0
vnb     in_nb   sum_nb  0

*------------------------------------------------------------------------------
* input, load and loop break
*------------------------------------------------------------------------------
vsig    vsrc    0       dc {vdd/2} ac 1
rsig    vsrc    inp     1k
xload   out     0       cap_cmim  w=36.4u  l=36.4u

lbreak  out     inn     1g                   $ follower at DC, open at 1 kHz
cground inn     0       1

*------------------------------------------------------------------------------
* common-mode sweep
*------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let supply = @vdd[dc]
let points = floor((supply - 0.4)/0.025 + 0.5) + 1
echo "vcm gm_n gm_p i_n i_p vgs_fp vgs_cp vgs_fn vgs_cn" > gm.dat

let k = 0
while k < points
  let level = 0.2 + 0.025*k
  alter vsig dc = $&level

  * operating point, checked because a failed one falls back silently
  op
  let error = abs(v(out) - level)
  if error > 0.01
    echo Error: the follower sits at $&v(out) V with the input at $&level V
    quit 1
  end
  * Only port currents are read, because the extracted input stage renumbers
  * its devices; measure/gm.py splits each port into its two pairs.
  let i_n = i(vpa) + i(vpb)
  let i_p = i(vna) + i(vnb)
  let vgs_fp = v(xi.follow_pb) - v(inp)
  let vgs_cp = v(pbot) - v(xb.pb_d)
  let vgs_fn = v(inp) - v(xi.follow_nb)
  let vgs_cn = v(xb.nc_d) - v(ntop)
  set dc_values = "$&i_n $&i_p $&vgs_fp $&vgs_cp $&vgs_fn $&vgs_cn"

  * transconductance at 1 kHz
  ac lin 1 1k 1k
  let drive = real(v(inp) - v(inn))
  let gm_n = real(i(vpb) - i(vpa))/drive
  let gm_p = real(i(vna) - i(vnb))/drive
  echo "$&level $&gm_n $&gm_p $dc_values" >> gm.dat

  destroy all
  let k = k + 1
end

*------------------------------------------------------------------------------
* auxiliary gate response, each pair in its own band
*------------------------------------------------------------------------------
alter vsig dc = 0.5
ac dec 20 1k 1g
let aux_p_ratio = mag(v(xi.gate_pb)/v(inp))
set pplot = $curplot

let high = supply - 0.5
alter vsig dc = $&high
ac dec 20 1k 1g
let aux_p = {$pplot}.aux_p_ratio
let aux_n = mag(v(xi.gate_nb)/v(inp))
wrdata aux.dat aux_p aux_n
.endc

.end
