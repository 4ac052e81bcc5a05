Kilrow bit cell read and write margins
.csparam vddc={vdd}

* SUPPLIES
vvdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}

* READ CELLS
* Wordline on and both bitlines at VDD, as in a read. A source on the low
* storage node gives the N-curve of that side, and the distance from the
* stable point to the trip point is the read margin. Each side is its own
* cell, so each mismatch sample draws two cells.
xread0 bl bl wl vdd 0 kr_bitcell
xread1 bl bl wl vdd 0 kr_bitcell
vforce0 xread0.q 0 0
vforce1 xread1.qb 0 0

* WRITE CELLS
* Wordline on, one bitline at VDD and the other swept down from VDD. The
* bitline level at which the cell flips is the write margin.
xwrite0 wbl0 bl wl vdd 0 kr_bitcell
xwrite1 bl wbl1 wl vdd 0 kr_bitcell
vwrite0 wbl0 0 {vdd}
vwrite1 wbl1 0 {vdd}
.nodeset v(xwrite0.q)={vdd} v(xwrite0.qb)=0 v(xwrite1.q)=0 v(xwrite1.qb)={vdd}

.control
set num_threads=1

* READ MARGIN
dc vforce0 0 $&vddc 2m
meas dc stable0 when i(vforce0)=0 cross=1
meas dc trip0 when i(vforce0)=0 cross=2
dc vforce1 0 $&vddc 2m
meas dc stable1 when i(vforce1)=0 cross=1
meas dc trip1 when i(vforce1)=0 cross=2

* WRITE MARGIN
dc vwrite0 $&vddc 0 -2m
meas dc flip0 when v(xwrite0.q)=v(xwrite0.qb) cross=1
dc vwrite1 $&vddc 0 -2m
meas dc flip1 when v(xwrite1.qb)=v(xwrite1.q) cross=1

* COMBINED
* each sweep leaves its measures in its own plot
let read0 = dc1.trip0 - dc1.stable0
let read1 = dc2.trip1 - dc2.stable1
let read = read0 - (read0 - read1)*(read1 lt read0)
let write = dc3.flip0 - (dc3.flip0 - flip1)*(flip1 lt dc3.flip0)

* FIGURES
let read_margin_mv = read*1e3
let write_margin_mv = write*1e3
echo "read_margin_mv = $&read_margin_mv"
echo "write_margin_mv = $&write_margin_mv"
.endc
.end
