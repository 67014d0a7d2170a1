.subckt bank in out vss
xnear in n1 vss leaf wire=2p
xarr n1 out vss array
xfar out far vss leaf
xstrip far tail vss column_strip
cout out vss 0.5p
.ends bank
