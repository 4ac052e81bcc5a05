* The cells of a bench
* kr_sense_slice
.subckt kr_sense_slice DL DLB
.ends
