* The cells of a bench
* kr_sense_slice, extracted by Magic
.subckt kr_sense_slice DL DLB
.ends
