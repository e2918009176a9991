ready cell: delay, settled gating, calibration fallback, reset and a sagging comparator
.include ../circuits/ready.sp

vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
vhalf half 0 {vdd/2}
vreference reference 0 {vrefp}

* reset until 0.5 ns and again from 4 ns
vreset reset_in 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0 4n 0 4.03n {vdd})
xreset reset_b reset_in vdd 0 sg13g2_inv_4
xresetb rst reset_b vdd 0 sg13g2_inv_4
crst rst 0 15f

* previous clock at 0.8 ns, hold for the fallback case only
vprev prev_in 0 pwl(0 0 0.8n 0 0.83n {vdd} 4.1n {vdd} 4.13n 0)
xprev ckprev prev_in vdd 0 sg13g2_buf_2
vhold hold_in 0 0
xhold hold hold_in vdd 0 sg13g2_inv_1

* comparator outputs from kit inverters: a decision at 1 ns, the rest static
vrise rise_in 0 pwl(0 {vdd} 1n {vdd} 1.03n 0 4.2n 0 4.23n {vdd})
vfall fall_in 0 pwl(0 0 1n 0 1.03n {vdd} 4.2n {vdd} 4.23n 0)
.subckt outputs vdd rise fall high low dp dn dpb dnb
xdp dp rise vdd 0 sg13g2_inv_2
xdpb dpb fall vdd 0 sg13g2_inv_2
xdn dn high vdd 0 sg13g2_inv_2
xdnb dnb low vdd 0 sg13g2_inv_2
.ends
xone_out vdd rise_in fall_in high low one_dp one_dn one_dpb one_dnb outputs
xzero_out vdd rise_in fall_in high low zero_dn zero_dp zero_dnb zero_dpb outputs
xwait_out vdd rise_in fall_in high low wait_dp wait_dn wait_dpb wait_dnb outputs
xfb_out vdd high low high low fb_dp fb_dn fb_dpb fb_dnb outputs

* a metastable comparator: dp and dn rise together to mid-rail from 1 ns to 2 ns
* and stay there; sag takes dpb and dnb from kit inverters on dp and dn, mid pulls
* all four to mid-rail through resistors
vsag sag_in 0 pwl(0 0 1n 0 2n {vdd/2})
vsagb sagb_in 0 pwl(0 {vdd} 1n {vdd} 2n {vdd/2})
rsag_dp sag_in sag_dp 2k
rsag_dn sag_in sag_dn 2k
xsag_dpb sag_dpb sag_dp vdd 0 sg13g2_inv_2
xsag_dnb sag_dnb sag_dn vdd 0 sg13g2_inv_2
rmid_dp sag_in mid_dp 2k
rmid_dn sag_in mid_dn 2k
rmid_dpb sagb_in mid_dpb 2k
rmid_dnb sagb_in mid_dnb 2k

* settled for the wait case: rises 0.3 ns after the decision, on the reference swing
vsettle settle_in 0 pwl(0 {vdd} 1.3n {vdd} 1.33n 0 4.2n 0 4.23n {vdd})
xsettle settled settle_in reference 0 sg13g2_inv_1

* cells under test; settled is tied high where no step has to settle first
xone vdd 0 one_dp one_dn one_dpb one_dnb rst low vdd ckprev one_ck one_decided ready
xzero vdd 0 zero_dp zero_dn zero_dpb zero_dnb rst low vdd ckprev zero_ck zero_decided ready
xwait vdd 0 wait_dp wait_dn wait_dpb wait_dnb rst low settled ckprev wait_ck wait_decided ready
xsag vdd 0 sag_dp sag_dn sag_dpb sag_dnb rst low vdd ckprev sag_ck sag_decided ready
xmid vdd 0 mid_dp mid_dn mid_dpb mid_dnb rst low vdd ckprev mid_ck mid_decided ready
xfb vdd 0 fb_dp fb_dn fb_dpb fb_dnb rst hold vdd ckprev fb_ck fb_decided ready

* comparator output loads: capture gate, wire and the dac's first stages
.subckt output_load dp dn dpb dnb
cdp dp 0 13f
cdn dn 0 13f
cdpb dpb 0 5.5f
cdnb dnb 0 5.5f
.ends
xlone one_dp one_dn one_dpb one_dnb output_load
xlzero zero_dp zero_dn zero_dpb zero_dnb output_load
xlwait wait_dp wait_dn wait_dpb wait_dnb output_load
xlsag sag_dp sag_dn sag_dpb sag_dnb output_load
xlmid mid_dp mid_dn mid_dpb mid_dnb output_load
xlfb fb_dp fb_dn fb_dpb fb_dnb output_load

* clock loads: next comparator and wire, capture gate, next ready cell
* the comparator bench reads about 88 fF on a comparator's clock with its trim dac
.subckt clock_load vdd ck
cload ck 0 88f
xcapture capture low ck vdd 0 sg13g2_nor2b_1
vlow low 0 0
xnext vdd 0 low low vdd vdd low vdd vdd ck next decided ready
.ends
xcone vdd one_ck clock_load
xczero vdd zero_ck clock_load
xcwait vdd wait_ck clock_load
xcsag vdd sag_ck clock_load
xcmid vdd mid_ck clock_load
xcfb vdd fb_ck clock_load

.tran 1p 5n
.control
save half ckprev rst settled one_dp zero_dn wait_dp one_ck zero_ck wait_ck sag_ck mid_ck fb_ck sag_decided mid_decided
run
let h = v(half)[0]
meas tran t_one_d when v(one_dp)=$&h rise=1
meas tran t_one_ck when v(one_ck)=$&h rise=1 from=0.6n
meas tran t_zero_d when v(zero_dn)=$&h rise=1
meas tran t_zero_ck when v(zero_ck)=$&h rise=1 from=0.6n
meas tran t_wait_d when v(wait_dp)=$&h rise=1
meas tran t_settled when v(settled)=0.45 rise=1
meas tran t_wait_ck when v(wait_ck)=$&h rise=1 from=0.6n
meas tran t_prev when v(ckprev)=$&h rise=1
meas tran t_fb_ck when v(fb_ck)=$&h rise=1 from=0.6n
meas tran t_rst when v(rst)=$&h rise=1 from=3n
meas tran t_one_off when v(one_ck)=$&h fall=1 from=3n
meas tran sag_peak max v(sag_ck) from=0.6n to=4n
meas tran mid_peak max v(mid_ck) from=0.6n to=4n
meas tran sag_high max v(sag_decided) from=0.6n to=4n
meas tran mid_high max v(mid_decided) from=0.6n to=4n
let one = (t_one_ck - t_one_d)*1e9
let zero = (t_zero_ck - t_zero_d)*1e9
let worst = maximum(one, zero)
let wait = (t_wait_ck - t_wait_d)*1e9
let after_settled = (t_wait_ck - t_settled)*1e9
let fallback = (t_fb_ck - t_prev)*1e9
let reset = (t_one_off - t_rst)*1e9
let sag_v = sag_peak
let mid_v = mid_peak
let sag_decided_v = sag_high
let mid_decided_v = mid_high
echo "ready_ns = $&worst"
echo "ready_one_ns = $&one"
echo "ready_zero_ns = $&zero"
echo "ready_settled_ns = $&wait"
echo "settled_to_clock_ns = $&after_settled"
echo "fallback_ns = $&fallback"
echo "reset_ns = $&reset"
echo "sag_clock_v = $&sag_v"
echo "mid_clock_v = $&mid_v"
echo "sag_decided_v = $&sag_decided_v"
echo "mid_decided_v = $&mid_decided_v"
.endc
.end
