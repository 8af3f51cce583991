noise: input-referred noise at maximum gain, 2 MHz, estimated from .noise
.include $ROOT/spice/gieva_coarse4.spice
.include $ROOT/spice/gieva_fine.spice
.include $ROOT/spice/gieva_cmpbank.spice
.include $ROOT/spice/gieva_core.spice
.param pd_level=0 fast_level=0 fast_until=1u rst_level={vdd}
.include $ROOT/benches/include/channel.inc

* one floating source drives the pair; the 500 ohm sides are noiseless
vin inp_src inn_src dc 0 ac 1
vcm inn_src 0 0.6
rinp inp_src inp 500 noisy=0
rinn inn_src inn 500 noisy=0
vadc adcg 0 1.9

* The hold capacitors of the detector have no DC path but the reset switch, so PKRST is
* high for the operating point. Newton needs the hints to find the point from zero.
.include $ROOT/benches/include/channel_nodeset.inc
.option method=gear reltol=1e-4
.control
* Noise groups as label:instance scope[:net...], first match wins. Nets narrow a group to
* the devices of the stage cell that touch one of them (g=gate, c=drain or source, r=end of
* a resistor and of its series segments), so the extracted stage splits like its
* schematic. The scope * takes every device, and every entry must match a device.
set stage = xcore.xcoarse.x1.
set stage_cell = gieva_coarse
set groups = ( c1_load:$stage:g=cm  c1_pair:$stage:g=gp:g=gn  c1_tail:$stage:c=sp:c=sn
+ c1_rf:$stage:r=sp:r=sn  c1_rb:$stage:r=da:r=db  c1_rl:$stage:r=cm  c1_rp:$stage:r=gp:r=gn
+ c1_rest:$stage  c2:xcore.xcoarse.x2.  c3:xcore.xcoarse.x3.  c4:xcore.xcoarse.x4.
+ fine:xcore.xfine.  cmbuf_bias:xcore.xcmbuf.  cmbuf_bias:xcore.xbias.
+ detect:xcore.xpeak.  detect:xcore.xladder.  detect:xcore.xcmp.  other:* )

* the kit's lines in the listing hold braces
set noglob
set ok = 1

* split the groups
set g_label = ( )
set g_scope = ( )
set g_nets = ( )
set g_star = ( )
set plain = ( )
let ng = 0
foreach g $groups
  let ng = ng + 1
  strstr c "$g" ":"
  strslice label "$g" 0 $c
  let at = $c + 1
  strslice rest "$g" $&at 999
  strstr c "$rest" ":"
  set nets = "-"
  if $c < 0
    set scope = "$rest"
    set plain = ( $plain $&ng )
  else
    strslice scope "$rest" 0 $c
    let at = $c + 1
    strslice nets "$rest" $&at 999
    strcmp s "$scope" "$stage"
    if $s ne 0
      echo "Error: noise group $g has nets but is not in $stage"
      set ok = 0
    end
  end
  strstr c "$label" ""
  strstr s "$scope" ""
  if $c = 0 or $s = 0
    echo "Error: noise group $g is not label:scope[:net...]"
    set ok = 0
  end
  strcmp s "$scope" "*"
  if $s = 0
    set g_star = ( $g_star 1 )
  else
    set g_star = ( $g_star 0 )
  end
  set g_label = ( $g_label $label )
  set g_scope = ( $g_scope $scope )
  set g_nets = ( $g_nets $nets )
end

* transistors and resistors of the stage cell
listing l > noise_cells.txt
set d_name = ( )
set d_kind = ( )
set d_one = ( )
set d_two = ( )
set d_three = ( )
set mos_nets = " "
set res_nets = " "
let nd = 0
set inside = 0
set found = 0
fopen fh noise_cells.txt
if $fh < 0
  echo "Error: no listing of the cells"
  set ok = 0
end
fread line $fh len
while $len >= 0
  if $len > 1000
    if $inside = 1
      echo "Error: a line of $stage_cell is too long to read"
      set ok = 0
    end
  else
    strstr p "$line" " : "
    let at = $p + 3
    strslice card "$line" $&at 1000
    strstr s "$card" ".subckt $stage_cell "
    strstr e "$card" ".ends"
    if $s = 0
      set inside = 1
      set found = 1
    else
      if $e = 0
        set inside = 0
      end
    end
    if $inside = 1 and $p > 0 and $s ne 0
      * name and the next five words
      set words = ( )
      set rest = "$card"
      let k = 0
      while k < 6
        strstr s "$rest" " "
        if $s < 0
          set words = ( $words $rest )
          break
        end
        strslice word "$rest" 0 $s
        set words = ( $words $word )
        let at = $s + 1
        strslice rest "$rest" $&at 1000
        let k = k + 1
      end
      if $#words = 6
        * kit transistors are d g s b cell, kit resistors end end bulk cell
        strstr n "$words[6]" "_nmos"
        strstr m "$words[6]" "_pmos"
        strcmp a "$words[5]" "rppd"
        strcmp b "$words[5]" "rhigh"
        strcmp c "$words[5]" "rsil"
        if $n >= 0 or $m >= 0
          set d_kind = ( $d_kind m )
          set d_three = ( $d_three $words[4] )
          set mos_nets = "$mos_nets $words[2] $words[3] $words[4] $words[5] "
        end
        if $a = 0 or $b = 0 or $c = 0
          set d_kind = ( $d_kind r )
          set d_three = ( $d_three - )
          set res_nets = "$res_nets $words[2] $words[3] "
        end
        if $n >= 0 or $m >= 0 or $a = 0 or $b = 0 or $c = 0
          set d_name = ( $d_name $words[1] )
          set d_one = ( $d_one $words[2] )
          set d_two = ( $d_two $words[3] )
          let nd = nd + 1
        end
      end
    end
  end
  fread line $fh len
end
fclose $fh
if $found = 0
  echo "Error: no cell $stage_cell in the listing"
  set ok = 0
end

* Give each of those devices the first group whose nets it touches. A resistor touches
* every net of its series string, through each node that joins exactly two resistor ends
* and no transistor.
set assigned = " "
let j = 0
while j < nd
  let j = j + 1
  strcmp c "$d_kind[$&j]" "m"
  if $c = 0
    set tags = " g=$d_two[$&j] c=$d_one[$&j] c=$d_three[$&j] "
  else
    set tags = " r=$d_one[$&j] r=$d_two[$&j] "
    foreach start $d_one[$&j] $d_two[$&j]
      set node = $start
      let from = j
      let steps = 0
      while steps < nd
        let steps = steps + 1
        strstr s "$mos_nets" " $node "
        if $s >= 0
          break
        end
        strstr s "$res_nets" " $node "
        let at = $s + 1
        strslice after "$res_nets" $&at 99999
        strstr s "$after" " $node "
        let at = $s + 1
        strslice after "$after" $&at 99999
        strstr t "$after" " $node "
        if $s < 0 or $t >= 0
          break
        end
        * the other resistor on this node, and its far end
        let next = 0
        let q = 0
        while q < nd
          let q = q + 1
          strcmp c "$d_kind[$&q]" "r"
          strcmp a "$d_one[$&q]" "$node"
          strcmp b "$d_two[$&q]" "$node"
          if $c = 0 and q ne from and ($a = 0 or $b = 0)
            let next = q
            break
          end
        end
        if next = 0
          break
        end
        if $a = 0
          set node = $d_two[$&next]
        else
          set node = $d_one[$&next]
        end
        set tags = "$tags r=$node "
        let from = next
      end
    end
  end
  let i = 0
  while i < ng
    let i = i + 1
    strcmp c "$g_nets[$&i]" "-"
    if $c ne 0
      set rest = $g_nets[$&i]
      set hit = 0
      while $hit = 0
        strstr c "$rest" ":"
        set item = "$rest"
        if $c >= 0
          strslice item "$rest" 0 $c
        end
        strstr s "$tags" " $item "
        if $s >= 0
          set hit = 1
        end
        if $c < 0
          break
        end
        let at = $c + 1
        strslice rest "$rest" $&at 999
      end
      if $hit = 1
        set assigned = "$assigned $d_name[$&j]=$&i "
        break
      end
    end
  end
end

noise v(outp, outn) vin lin 3 1.9e6 2.1e6 1
setplot noise1
let vn_nv = inoise_spectrum[1] * 1e9
let total = onoise_spectrum[1]
echo "output noise at 2 MHz: $&total V/rtHz"
print onoise_spectrum[1]

* ngspice walks every vector of every plot after each command, so the per-source
* integrals in noise2 are dropped and the sums keep a plot of their own.
set nosort
display > noise_vectors.txt
destroy noise2
setplot new
let vn_nv = noise1.vn_nv
let total = noise1.total
let power = vector(ng + 1) * 0
let count = vector(ng + 1) * 0

* Sum each device's output noise power at 2 MHz into its group. Unsorted, display lists
* a device's total ahead of its sources, whose names are the total's with a suffix.
strstr stage_length "$stage" ""
set device = "none"
fopen fh noise_vectors.txt
if $fh < 0
  echo "Error: no list of the noise vectors"
  set ok = 0
end
fread line $fh len
while $len >= 0
  strstr c "$line" $device[1]_
  if $c ne 4
    strstr p "$line" "onoise_"
    if $p = 4
      strslice name "$line" 4 999
      strstr c "$name" ":"
      strslice name "$name" 0 $c
      strstr c "$name" " "
      if $c > 0
        strslice name "$name" 0 $c
      end
      set device = "$name"
      strcmp s "$name" "onoise_spectrum"
      if $s ne 0
        strslice inst "$name" 7 999
        strstr dot "$inst" "."
        * the group given by its nets
        let taken = 0
        strstr s "$inst" ".$stage"
        if $s >= 0 and $s = $dot
          let at = $s + 1 + $stage_length
          strslice local "$inst" $&at 999
          strstr c "$local" "."
          if $c > 0
            strslice local "$local" 0 $c
          end
          strstr s "$assigned" " $local="
          if $s >= 0
            strstr c "$local" ""
            let at = $s + $c + 2
            strslice number "$assigned" $&at 9
            strstr c "$number" " "
            strslice number "$number" 0 $c
            let taken = $number
          end
        end
        * or by its scope
        let sel = 0
        foreach i $plain
          strstr s "$inst" ".$g_scope[$i]"
          if ($s >= 0 and $s = $dot) or $g_star[$i] = 1
            let sel = $i
            break
          end
        end
        if taken > 0 and (sel = 0 or taken < sel)
          let sel = taken
        end
        let power[$&sel] = power[$&sel] + noise1.$name[1][1]^2
        let count[$&sel] = count[$&sel] + 1
      end
    end
  end
  fread line $fh len
end
fclose $fh

* every entry matched, and the groups hold the whole output noise
let share = 100 * power / total^2
let share_sum = 100 * (mean(power) * length(power) - power[0]) / total^2
let i = 0
while i < ng
  let i = i + 1
  if count[$&i] = 0
    echo "Error: noise group $g_label[$&i]:$g_scope[$&i]:$g_nets[$&i] matches no device"
    set ok = 0
  end
end
if abs(share_sum - 100) > 1
  echo "Error: the noise groups hold $&share_sum % of the output noise power"
  set ok = 0
end

* percent of the output noise power, entries of one label added
if $ok = 1
  print vn_nv
  let i = 0
  while i < ng
    let i = i + 1
    set label = $g_label[$&i]
    let part = 0
    let repeat = 0
    let k = 0
    while k < ng
      let k = k + 1
      strcmp c "$g_label[$&k]" "$label"
      if $c = 0 and k < i
        let repeat = 1
      end
      if $c = 0
        let part = part + share[$&k]
      end
    end
    if repeat = 0
      echo "share_$label = $&part"
    end
  end
  echo "share_sum = $&share_sum"
end
.endc
.end
