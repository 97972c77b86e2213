Read current of the bitcell

Vsupply vdd 0 {vdd}

* open the word line through a kit buffer
Vword word_source 0 {vdd}
XWL wl word_source vdd 0 sg13g2_buf_1

* hold both bitlines at their precharged level and read the one on the low node
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Xcell bl blb wl q qb vdd 0 bitcell
.nodeset v(q)=0 v(qb)={vdd}

.control
op
let read_ua = -1e6 * i(vbl)
let other_ua = -1e6 * i(vblb)
let low_node_mv = 1e3 * v(q)
echo "read_ua = $&read_ua"
echo "other_ua = $&other_ua"
echo "low_node_mv = $&low_node_mv"
.endc
.end
