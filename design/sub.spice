* ------------------------------------------------------------
* sub.spice  CDS subtractor channel, network and amplifier
* ------------------------------------------------------------
* so and sf are joined one level up, where the stability probe opens
* the differential and common-mode loops together.
.subckt sub tp tn so_p so_n sf_p sf_n led dark sub vcm ib pd_n vdd vss
xcds tp tn xp xn sf_p sf_n led dark sub pd_n vcm vdd vss cds_sc
xota xp xn so_p so_n sf_p sf_n vcm ib pd_n vdd vss fc_ota
.ends
