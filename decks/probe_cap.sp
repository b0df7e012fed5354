alter @i_probe{{node}}[acmag] = 1
ac lin 1 1g 1g
let cap = imag(1 / v({{net}})) / (2 * pi * 1e9)
echo "cn_s{{state}}_n{{node}} = $&cap" >> values.txt
destroy $curplot
alter @i_probe{{node}}[acmag] = 0
