.subckt rastik enable range out vdd vss
xlatch ra rb enable a b vdd vss dls_latch
xsensea a sa vdd vss dls_hyst
xsenseb b sb vdd vss dls_hyst
xoutput sa sb ra rb enable vdd vss out_latch
xdrive rb out vdd vss out_drive
xbank a b range vdd vss range_bank
.ends rastik
