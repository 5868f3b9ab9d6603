CODRA divider ratio and current
xdiv vout fb fb_lo fb_hi aen 0 codra_divider
vout vout 0 1.0
vaen aen 0 {vdd}

.control
op
let ratio_error_pct = (v(fb) / 0.7 - 1) * 100
let current_ua = -i(vout) * 1e6
let lo_edge_mv = (0.7 / v(fb_lo) - 1) * 1000
let hi_edge_mv = (0.7 / v(fb_hi) - 1) * 1000
echo "ratio_error_pct = $&ratio_error_pct"
echo "current_ua = $&current_ua"
echo "lo_edge_mv = $&lo_edge_mv"
echo "hi_edge_mv = $&hi_edge_mv"
.endc
.end
