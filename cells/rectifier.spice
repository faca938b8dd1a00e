.subckt rectifier inp inn vout vdd mode vss
xbridge inp inn vrect vss bridge
xswitch vrect vout cmp vdd vss series_switch
xcomp vrect vout cmp mode ibias ready vdd vss comparator
xbias ibias ready vdd vss bias
.ends rectifier
