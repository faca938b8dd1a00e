.subckt rectifier inp inn vout vdd mode shorting vss
xbridge inp inn vrect vss bridge
xswitch vrect vout cmp vdd vss series_switch
xcomp vrect vout cmp mode ibias ready short vdd vss comparator
xbias ibias ibias_short shorting ready vdd vss bias
* full stays low until a storage guard drives it
xcontrol vrect vout cmp shorting mode ibias_short ready vss short vdd vss short_control
xshort inp inn short vss short_switch
.ends rectifier
