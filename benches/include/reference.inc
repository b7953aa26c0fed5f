* Pomelo bench reference

* PTAT reference from its own supply
* The source has no shunt resistor, so the pin receives exactly its PTAT
* current at every operating point. Every bench and the model's parameter
* writer read the law from this one line.
.subckt pomelo_bench_reference iref
vreference reference_supply 0 1.8
breference reference_supply iref i = 50u*(temper + 273.15)/300.15
creference reference_supply iref 0.5p
.ends pomelo_bench_reference
