* Steady supply, references and bias current of the converter benches, ideal sources behind the
* pin impedances of benches/ltadc_dut.inc

Vvdd vdd_src 0 {vdd}
Vvrefp vrefp_src 0 {vrefp}
Vvrefn vrefn_src 0 {vrefn}
Vvcm vcm_src 0 {vcm}

* bias current from its own copy of the supply, so that I(Vvdd) leaves it out
Vibias_sup ibias_sup 0 {vdd}
Iibias ibias_sup ibias {ibias}
