.subckt column_strip in out vss
xcol in out vss leaf wire=3p
.ends column_strip
