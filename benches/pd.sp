* freqgain supply current in power-down
.include ../build/fg_analog_held.spice
.include ../build/fg_sequencer_hd.spice
.include common/channel.spice
.param code=31

* sequencer pins, test mode off and TCLK stopped
Vg0 gain0 0 {vdd * (code - 2 * floor(code / 2))}
Vg1 gain1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vg2 gain2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vg3 gain3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vg4 gain4 0 {vdd * floor(code / 16)}
Vpd pd 0 pwl(0 0 1u 0 1.0001u {vdd})
Vtest_en test_en 0 0
Vtclk tclk 0 0
Vrst_n rst_n 0 {vdd}
Vtsel1 tsel1 0 0
Vtsel0 tsel0 0 0

* channel with its driver off
* Vlogic carries the sequencer's share of the supply current, which stays part of i(vdd).
Vdd vdd 0 {vdd}
Vlogic vdd vdd_logic 0
Vinp inp_s 0 0
Vinn inn_s 0 0
Xseq gain4 gain3 gain2 gain1 gain0 pd test_en tclk rst_n tsel1 tsel0
+ codein4 codein3 codein2 codein1 codein0 pdin enin3 enin2 enin1 enin0 strobe vdd_logic 0 fg_sequencer_hd
X1 vdd inp_s inn_s outp outn vcmi atb pdin codein0 codein1 codein2 codein3 codein4 enin0 enin1 enin2 enin3 fg_channel

* second circuit whose driver keeps its common mode at 0.6 V through power-down
Vdd_held vdd_held 0 {vdd}
Vlogic_held vdd_held vdd_logic_held 0
Vcm_held cm_held 0 0.6
Rhp cm_held inp_held 50
Rhn cm_held inn_held 50
Chp outp_held 0 1p
Chn outn_held 0 1p
Chv vcmi_held 0 2p
Cha atb_held 0 50p
Xseq_held gain4 gain3 gain2 gain1 gain0 pd test_en tclk rst_n tsel1 tsel0
+ codein4_held codein3_held codein2_held codein1_held codein0_held pdin_held
+ enin3_held enin2_held enin1_held enin0_held strobe_held vdd_logic_held 0 fg_sequencer_hd
Xheld vdd_held 0 inp_held inn_held outp_held outn_held vcmi_held atb_held pdin_held
+ codein0_held codein1_held codein2_held codein3_held codein4_held enin0_held enin1_held enin2_held enin3_held fg_analog

.control
save vdd i(vdd) i(vdd_held) i(vlogic) i(vlogic_held)
+ xseq.sync_0 xseq.sync_1 xseq.active xseq.tsel_latched_0 xseq.tsel_latched_1
+ xseq.tick_0 xseq.tick_1 xseq.tick_2 xseq.tick_3 xseq.tick_4 xseq.tick_5 xseq.tick_6 xseq.tick_7 xseq.tick_8 xseq.tick_9
+ xseq.code_q_0 xseq.code_q_1 xseq.code_q_2 xseq.code_q_3 xseq.code_q_4 enin0 enin1 enin2 enin3 strobe
+ xseq_held.sync_0 xseq_held.sync_1 xseq_held.active xseq_held.tsel_latched_0 xseq_held.tsel_latched_1
+ xseq_held.tick_0 xseq_held.tick_1 xseq_held.tick_2 xseq_held.tick_3 xseq_held.tick_4 xseq_held.tick_5
+ xseq_held.tick_6 xseq_held.tick_7 xseq_held.tick_8 xseq_held.tick_9
+ xseq_held.code_q_0 xseq_held.code_q_1 xseq_held.code_q_2 xseq_held.code_q_3 xseq_held.code_q_4
+ enin0_held enin1_held enin2_held enin3_held strobe_held
tran 10n 21u 0 50n
meas tran supply_current avg i(vdd) from=16u to=21u
meas tran held_current avg i(vdd_held) from=16u to=21u
meas tran logic_current avg i(vlogic) from=16u to=21u
meas tran held_logic_current avg i(vlogic_held) from=16u to=21u
let i_pd_ua = -1e6 * supply_current
let i_held_ua = -1e6 * held_current
let i_logic_ua = 1e6 * logic_current
let i_held_logic_ua = 1e6 * held_logic_current

* Count the flops that are not cleared at the end of the run
* TEST_EN low holds every flop in reset, so each Q (TMUX_EN and STROBE included) must sit low.
* A Q above a tenth of the supply counts as set, so that a flop left near mid-rail is caught too.
let last = length(time) - 1
let limit = 0.1 * v(vdd)[last]
let flops_set = 0
let held_flops_set = 0
foreach q sync_0 sync_1 active tsel_latched_0 tsel_latched_1 tick_0 tick_1 tick_2 tick_3 tick_4 tick_5 tick_6 tick_7 tick_8 tick_9 code_q_0 code_q_1 code_q_2 code_q_3 code_q_4
  let flops_set = flops_set + (v(xseq.$q)[last] gt limit)
  let held_flops_set = held_flops_set + (v(xseq_held.$q)[last] gt limit)
end
foreach q enin0 enin1 enin2 enin3 strobe
  let flops_set = flops_set + (v($q)[last] gt limit)
end
foreach q enin0_held enin1_held enin2_held enin3_held strobe_held
  let held_flops_set = held_flops_set + (v($q)[last] gt limit)
end

echo "i_pd_ua = $&i_pd_ua"
echo "i_logic_ua = $&i_logic_ua"
echo "flops_set = $&flops_set"
echo "input common mode held at 0.6 V"
echo "i_pd_ua = $&i_held_ua"
echo "i_logic_ua = $&i_held_logic_ua"
echo "flops_set = $&held_flops_set"
.endc
