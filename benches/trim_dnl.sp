trim_dnl: offset-trim capacitance per magnitude code

.param b4=0 b3=0 b2=0 b1=0 b0=0

vsupply vdd 0 {vdd}
vhold hold 0 dc 2.5
vsense mass hold dc 0
vtrim trim 0 dc 2.5 ac 1
vout ota_out 0 dc 2.5

* reset open, gain code 16
vrst rst 0 dc 0
vrst_b rst_b 0 dc {vdd}
vgain4 gain4 0 dc {vdd}
vgain3 gain3 0 dc 0
vgain2 gain2 0 dc 0
vgain1 gain1 0 dc 0
vgain0 gain0 0 dc 0

vofs4 ofs4 0 dc {b4*vdd}
vofs3 ofs3 0 dc {b3*vdd}
vofs2 ofs2 0 dc {b2*vdd}
vofs1 ofs1 0 dc {b1*vdd}
vofs0 ofs0 0 dc {b0*vdd}

xarray vdd 0 mass ota_out trim rst rst_b gain4 gain3 gain2 gain1 gain0 ofs4 ofs3 ofs2 ofs1 ofs0 cap_array

.save i(vsense)

.control
set noaskquit
setplot new
set results = $curplot
let code = vector(32)
let cap = vector(32)
let k = 0

* alterparam and reset keep the mismatch draw of the sample
foreach bit4 0 1
 foreach bit3 0 1
  foreach bit2 0 1
   foreach bit1 0 1
    foreach bit0 0 1
     alterparam b4=$bit4
     alterparam b3=$bit3
     alterparam b2=$bit2
     alterparam b1=$bit1
     alterparam b0=$bit0
     reset
     ac lin 1 10k 10k
     let charge = imag(i(vsense))/(2*pi*real(frequency))
     set acplot = $curplot
     setplot $results
     let cap[k] = {$acplot}.charge
     let code[k] = k
     let k = k + 1
     destroy $acplot
    end
   end
  end
 end
end

setplot $results
setscale code
set wr_singlescale
wrdata trim_charge.dat cap
.endc

.end
