probe deck
.include ip/kusmo_ptat.spice
vdd vdd 0 {vdd}
xp vdd 0 vbp vbn kusmo_ptat
.control
set num_threads=1
op
echo "vbn = $&v(vbn)"
echo "vbp = $&v(vbp)"
echo "ip_ua = $&v(xp.rs)"
dc temp -40 125 55
print v(vbn) v(vbp) v(xp.rs)
.endc
.end
