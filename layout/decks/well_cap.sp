* n-well to substrate capacitance of the kit's ddnwpsub junction on the OTA's VD well
.lib cornerDIO.lib dio_tt
.temp 27

vwell well 0 dc 0 ac 1
xwell well 0 ddnwpsub ab=4036.15p pb=270.4u

.control
set num_threads=1
foreach celsius 27 85 -20
  foreach bias 0 0.14 0.4 0.8 1.2
    option temp = $celsius
    alter vwell dc = $bias
    ac lin 1 1meg 1meg
    let cap_ff = -imag(i(vwell)) / (2 * pi * 1meg) * 1e15
    echo "$celsius C, $bias V: $&cap_ff fF"
  end
end
.endc
.end
