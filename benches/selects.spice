selects -- trim decoder select levels at codes -32, 0 and +31
* ==============================================================================
* selects.spice -- decoder selects against their rails
* ==============================================================================
.include cells/trim_decoder.spice

* supply and trim code, one bit each at vdd or 0
.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0
Vsupply vdd   0 {vdd}
Vtrim5  trim5 0 {b5*vdd}
Vtrim4  trim4 0 {b4*vdd}
Vtrim3  trim3 0 {b3*vdd}
Vtrim2  trim2 0 {b2*vdd}
Vtrim1  trim1 0 {b1*vdd}
Vtrim0  trim0 0 {b0*vdd}

Xdut trim5 trim4 trim3 trim2 trim1 trim0
+    coarse_n7 coarse_n6 coarse_n5 coarse_n4 coarse_n3 coarse_n2 coarse_n1 coarse_n0
+    fine_n7 fine_n6 fine_n5 fine_n4 fine_n3 fine_n2 fine_n1 fine_n0
+    vdd 0 trim_decoder

.control
* Each code's low and high selects are listed, and every select's distance
* from the rail that it should sit on is taken after the operating point.
set worst = 0

* code -32 selects tap 0
set low  = ( coarse_n0 fine_n0 )
set high = ( coarse_n1 coarse_n2 coarse_n3 coarse_n4 coarse_n5 coarse_n6 coarse_n7
+            fine_n1 fine_n2 fine_n3 fine_n4 fine_n5 fine_n6 fine_n7 )
op
let distance = 0
foreach node $low
  if v($node) > distance
    let distance = v($node)
  end
end
foreach node $high
  if v(vdd) - v($node) > distance
    let distance = v(vdd) - v($node)
  end
end
if distance > $worst
  set worst = "$&distance"
end

* code 0 selects tap 32
alterparam b5=0
reset
set low  = ( coarse_n4 fine_n0 )
set high = ( coarse_n0 coarse_n1 coarse_n2 coarse_n3 coarse_n5 coarse_n6 coarse_n7
+            fine_n1 fine_n2 fine_n3 fine_n4 fine_n5 fine_n6 fine_n7 )
op
let distance = 0
foreach node $low
  if v($node) > distance
    let distance = v($node)
  end
end
foreach node $high
  if v(vdd) - v($node) > distance
    let distance = v(vdd) - v($node)
  end
end
if distance > $worst
  set worst = "$&distance"
end

* code +31 selects tap 63
alterparam b4=1
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
set low  = ( coarse_n7 fine_n7 )
set high = ( coarse_n0 coarse_n1 coarse_n2 coarse_n3 coarse_n4 coarse_n5 coarse_n6
+            fine_n0 fine_n1 fine_n2 fine_n3 fine_n4 fine_n5 fine_n6 )
op
let distance = 0
foreach node $low
  if v($node) > distance
    let distance = v($node)
  end
end
foreach node $high
  if v(vdd) - v($node) > distance
    let distance = v(vdd) - v($node)
  end
end
if distance > $worst
  set worst = "$&distance"
end

let rail_mv = $worst * 1000
print rail_mv
.endc
.end
