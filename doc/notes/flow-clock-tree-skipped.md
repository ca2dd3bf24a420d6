# Flow: no clock tree on the VCO's control

## Symptom

The first complete run of the VCO's control reported positive slack and no routing violations, yet CLK had
no clock tree. The tree builder logged CTS-0105 (`Net "clk" already has clock buffer output8. Skipping...`)
and built nothing, so CLK drove four rising-edge registers, three inverters, the port buffer of P1 and one
phase gate directly, at fanout 9 against Liberty's limit of 8. The flow's own final metric showed one
fanout violation, and the run still ended with exit 0.

## Cause

P1 is CLK itself, so the port buffer that placement puts on P1 (`output8`, an sg13g2_buf_1) hangs on the CLK
net. Left to infer its buffers, the tree builder logs only sg13g2_buf_2 and sg13g2_buf_4 as its clock
buffers, but evidently still counts the buf_1 as an existing clock buffer and skips the net. With the same two buffers
named in `-buf_list`, it builds the tree.

## Fix

`flow/common.mk` sets `CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4`. CLK now gets a tree of buffers and no pin
breaks a fanout, slew or load limit. `flow/report.tcl` stops the run on any slew, load or fanout violator at
either corner, so a run like the first one can no longer print figures. It reads the text of
`report_check_types`, because `sta::max_fanout_violation_count` crashed OpenROAD with signal 11 (in
`sta::CheckFanouts::check`) in a session that reads the routed database itself.
