Tail headroom of both gain stages over the control range
.include fixture.sp

.control
set num_threads=1

* TAILS AT THREE CONTROL VOLTAGES
* Stage 1 is drawn and loses its device names in extraction, so its tail is read as a node voltage only.
let s2_tail_margin_mv = 1e6
let s1_tail_vds_mv = 1e6
foreach level 0.3 0.85 1.4
  alter vctl dc = $level
  alter @vctl[pwl] = [ 0 $level 1 $level ]
  op
  let margin = (@m.xdut.xs2.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xs2.xmt.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  let vds = v(xdut.xs1.tail) * 1000
  echo "vc $level: s2 margin $&margin mV, s1 tail $&vds mV"
  if margin < s2_tail_margin_mv
    let s2_tail_margin_mv = margin
  end
  if vds < s1_tail_vds_mv
    let s1_tail_vds_mv = vds
  end
end

echo "s2_tail_margin_mv = $&s2_tail_margin_mv"
echo "s1_tail_vds_mv = $&s1_tail_vds_mv"
.endc
.end
