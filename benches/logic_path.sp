grucap_ctrl path fin1$_DFFE_PN0P_ to opened$_DFFE_NP0N_/RESET_B on transistors, written by benches/logic_path_deck.py
* OSC1 to OSC1': 100 ns between launch and capture, slack 97.9253 ns at slow_1p08V_125C

.param vdd=1.2
.csparam vdd={vdd}
.csparam budget_ns=100

vdd vdd 0 {vdd}

* clock through a kit buffer, rising at 10 ns and 110 ns
vclk clk_s 0 pulse(0 {vdd} 10n 100p 100p 50n 100n)
xclk clk clk_s vdd 0 sg13g2_buf_4

* launching flop: reset, then D high for the first edge and low for the second
vrst rst 0 pwl(0 0 2n 0 2.1n {vdd})
vd d 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
xlaunch n0 clk d rst vdd 0 sg13g2_dfrbpq_1

* _331_ (sg13g2_xnor2_1), A ^ to Y ^
xs1 n1 n0 vdd vdd 0 sg13g2_xnor2_1

* _334_ (sg13g2_and2_1), A ^ to X ^
xs2 n2 n1 vdd vdd 0 sg13g2_and2_1

* place59 (sg13g2_buf_1), A ^ to X ^
xs3 n3 n2 vdd 0 sg13g2_buf_1

* place58 (sg13g2_buf_1), A ^ to X ^
xs4 n4 n3 vdd 0 sg13g2_buf_1

* the rest of each net's load from the routed design
cl0 n0 0 19.90f
cl1 n1 0 7.12f
cl2 n2 0 21.58f
cl3 n3 0 46.18f
cl4 n4 0 41.16f

* capturing cell opened$_DFFE_NP0N_ as the last load
xcapture qe 0 0 n4 vdd 0 sg13g2_dfrbpq_1

.tran 5p 200n

.control
set num_threads=1
let half = vdd / 2
set half = $&half
run
meas tran t_clock when v(clk)=$half rise=1
meas tran t_end when v(n4)=$half rise=1 td=10n
let delay_ns = (t_end - t_clock) * 1e9
let margin_ns = budget_ns - delay_ns
echo "delay_ns = $&delay_ns"
echo "margin_ns = $&margin_ns"
.endc

.end
