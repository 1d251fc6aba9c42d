* Code of each conversion of a converter bench, read at each fall of VALID, and the input that
* the post script pairs with it. Needs the .csparam values conversions, v1 to v<conversions>,
* vrefp and vrefn.
*
* Vectors of two plots printed together get the plot's name in front, so each print takes one
* plot.
.control
let full_scale_v = vrefp - vrefn
print full_scale_v
print conversions

let n = 1
while n <= conversions
  meas tran code_$&n find v(code) when v(valid)=0.9 fall=$&n
  let vin_$&n = v{$&n}
  print vin_$&n code_$&n
  let n = n + 1
end
.endc
