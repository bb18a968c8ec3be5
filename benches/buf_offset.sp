buf_offset: kusmo_buf input-referred offset as a follower into 10 pF
* The buffer is biased from kusmo_ptat and closed as a unity-gain follower
* (FB to INN), fed from a 0.5 V source through about 50 kohm of res_high_po.
* The offset is VREF minus the source in mV. In a mismatch run its spread is
* the buffer's input-referred offset, with the small error of the mirror
* copies divided by the first stage's gain.
.include ip/kusmo_ptat.spice
.include ip/kusmo_buf.spice

vdd vdd 0 {vdd}
xp vdd 0 vbp vbn kusmo_ptat
xb vdd 0 vbp inp fb vref fb fast kusmo_buf

* input: 0.5 V through about 50 kohm of res_high_po, and a wire
vin vsrc 0 {vin}
.param vin=0.5
xrs vsrc inp 0 sky130_fd_pr__res_high_po w=0.35 l=50
cwin inp 0 10f

* load: the converter's 10 pF, and the wire to it
cl vref 0 10p
cwo vref 0 20f

* steer the operating point away from the beta multiplier's zero state
.nodeset v(vbn)=0.45

.control
set num_threads=1
op
let offset = 1000*(v(vref)-v(vsrc))
echo "offset_mv = $&offset"
quit 0
.endc
.end
