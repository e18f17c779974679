* CCCDTA behavioural model in place of the netlist of record, once `openvaf cccdta.va` has run and `pre_osdi cccdta.osdi` has loaded it
.include cccdta_model_params.spice

.subckt cccdta p n z x vref ib1 ib2 vdd vss
Ncccdta p n z x vref ib1 ib2 vdd vss cccdta_tt
.ends cccdta
