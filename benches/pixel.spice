* Bench pixel and column line

* source follower, row select, column sink and 1.5 pF of column line, driven from node fd
* The row-select gate is a boosted 3.6 V line, so the column reaches VREFH at vdda = 2.97 V.
vrs vrs 0 {3.6 + 0}
xmsf vdda fd pix 0 sg13_hv_nmos w=4u l=0.5u ng=1 m=1
xmrs pix vrs col 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xmsink col vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
xmsinkref vbn vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
isink vdda vbn 20u
ccol col 0 1.5p
