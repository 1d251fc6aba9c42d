* Codes of the six conversions of a converter bench, read at each fall of VALID, and the inputs
* that the post script pairs with them. Needs the .csparam values v1 to v6, vrefp and vrefn.
.control
meas tran code_1 find v(code) when v(valid)=0.9 fall=1
meas tran code_2 find v(code) when v(valid)=0.9 fall=2
meas tran code_3 find v(code) when v(valid)=0.9 fall=3
meas tran code_4 find v(code) when v(valid)=0.9 fall=4
meas tran code_5 find v(code) when v(valid)=0.9 fall=5
meas tran code_6 find v(code) when v(valid)=0.9 fall=6

let full_scale_v = vrefp - vrefn
let vin_1 = v1
let vin_2 = v2
let vin_3 = v3
let vin_4 = v4
let vin_5 = v5
let vin_6 = v6
print full_scale_v vin_1 code_1 vin_2 code_2 vin_3 code_3 vin_4 code_4 vin_5 code_5 vin_6 code_6
.endc
