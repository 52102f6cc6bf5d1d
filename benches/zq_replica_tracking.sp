* ZQ replicas against the output stage arrays

.include ../spice/output_stage.sp
.include ../spice/zq_pullup_replica.sp
.include ../spice/zq_pulldown_replica.sp

.param code=18

* supplies, pads held at VDDQ/2
vdd vdd 0 {vdd}
vss vss 0 0
vqa vddq_a 0 {vdd}
vqr vddq_r 0 {vdd}
vpu pad_pu 0 {vdd/2}
vpd pad_pd 0 {vdd/2}
vrpu node_pu 0 {vdd/2}
vrpd node_pd 0 {vdd/2}
ven zq_en 0 {vdd}

* code bits, thermometer then half leg
vb0 b0 0 {code/2 >= 1 ? vdd : 0}
vbn0 bn0 0 {code/2 >= 1 ? 0 : vdd}
vb1 b1 0 {code/2 >= 2 ? vdd : 0}
vbn1 bn1 0 {code/2 >= 2 ? 0 : vdd}
vb2 b2 0 {code/2 >= 3 ? vdd : 0}
vbn2 bn2 0 {code/2 >= 3 ? 0 : vdd}
vb3 b3 0 {code/2 >= 4 ? vdd : 0}
vbn3 bn3 0 {code/2 >= 4 ? 0 : vdd}
vb4 b4 0 {code/2 >= 5 ? vdd : 0}
vbn4 bn4 0 {code/2 >= 5 ? 0 : vdd}
vb5 b5 0 {code/2 >= 6 ? vdd : 0}
vbn5 bn5 0 {code/2 >= 6 ? 0 : vdd}
vb6 b6 0 {code/2 >= 7 ? vdd : 0}
vbn6 bn6 0 {code/2 >= 7 ? 0 : vdd}
vb7 b7 0 {code/2 >= 8 ? vdd : 0}
vbn7 bn7 0 {code/2 >= 8 ? 0 : vdd}
vb8 b8 0 {code/2 >= 9 ? vdd : 0}
vbn8 bn8 0 {code/2 >= 9 ? 0 : vdd}
vb9 b9 0 {code/2 >= 10 ? vdd : 0}
vbn9 bn9 0 {code/2 >= 10 ? 0 : vdd}
vb10 b10 0 {code/2 >= 11 ? vdd : 0}
vbn10 bn10 0 {code/2 >= 11 ? 0 : vdd}
vb11 b11 0 {code/2 >= 12 ? vdd : 0}
vbn11 bn11 0 {code/2 >= 12 ? 0 : vdd}
vb12 b12 0 {code/2 >= 13 ? vdd : 0}
vbn12 bn12 0 {code/2 >= 13 ? 0 : vdd}
vb13 b13 0 {code/2 >= 14 ? vdd : 0}
vbn13 bn13 0 {code/2 >= 14 ? 0 : vdd}
vb14 b14 0 {code/2 >= 15 ? vdd : 0}
vbn14 bn14 0 {code/2 >= 15 ? 0 : vdd}
vb15 b15 0 {code/2 >= 16 ? vdd : 0}
vbn15 bn15 0 {code/2 >= 16 ? 0 : vdd}
vb16 b16 0 {code/2 >= 17 ? vdd : 0}
vbn16 bn16 0 {code/2 >= 17 ? 0 : vdd}
vb17 b17 0 {floor(code/2) != code/2 ? vdd : 0}
vbn17 bn17 0 {floor(code/2) != code/2 ? 0 : vdd}

* arrays, one pulling up and one pulling down
xpu pad_pu vss bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bn16 bn17 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vddq_a vss output_stage
xpd pad_pd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 vddq_a vss output_stage

* replicas
xrpu node_pu b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 zq_en vddq_r vss zq_pullup_replica
xrpd node_pd b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 zq_en vdd vss zq_pulldown_replica

.control
set num_threads=1
let worst_pu = 0
let worst_pd = 0
foreach c 0 18 35
  alterparam code=$c
  reset
  op
  let vh = v(vdd)/2
  let r_pu = vh/i(vpu)
  let r_pd = vh/(-i(vpd))
  let r_rpu = vh/i(vrpu)
  let r_rpd = vh/(-i(vrpd))
  let e_pu = 100*(r_rpu/(4*r_pu)-1)
  let e_pd = 100*(r_rpd/(4*r_pd)-1)
  echo "code $c pullup_ohm = $&r_pu replica_ohm = $&r_rpu error_pct = $&e_pu"
  echo "code $c pulldown_ohm = $&r_pd replica_ohm = $&r_rpd error_pct = $&e_pd"
  if abs(e_pu) > worst_pu
    let worst_pu = abs(e_pu)
  end
  if abs(e_pd) > worst_pd
    let worst_pd = abs(e_pd)
  end
end
echo "pullup_tracking_pct = $&worst_pu"
echo "pulldown_tracking_pct = $&worst_pd"
.endc
.end
