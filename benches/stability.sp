duiker loop gains by Tian probes, every loop at every code
.include $ROOT/benches/testbed.spice
.include $ROOT/build/benches/probed.spice
.include state.spice
.param code=15

* no signal, the probes are the only AC sources
VSP srcp 0 dc 0
VSN srcn 0 dc 0
XDUT vdd 0 inp inn outp outn g3 g2 g1 g0 duiker_probed
XBENCH vdd srcp srcn inp inn outp outn g3 g2 g1 g0 bbip bbin testbed code={code}

.control
set wr_vecnames
set wr_singlescale

* Each loop is cut at its amplifier's outputs. DM injects in antiphase on the two sides, CM in phase.
* The CM loops run with 0.16 V of differential DC on the amplifier outputs, set by the probes' own DC.
* Each probe takes half of that split. The offsets are altered rather than reset, since a reset
* parses the circuit again (about 3 s).
set modes = ( dm cm )
set phases = ( 180 0 )
set offsets = ( 0 0.08 )
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  alterparam code=$code
  reset
  foreach k 1 2
    set mode = $modes[$k]
    set phase = $phases[$k]
    foreach block lna buf
      alter @v.xdut.x{$block}.vprobe_outp[dc] = -$offsets[$k]
      alter @v.xdut.x{$block}.vprobe_outn[dc] = $offsets[$k]
    end
    op
    wrnodev op_{$mode}_{$code}.ic
    let lna_split_mv = 1000*(v(xdut.xlna.drive_outp)-v(xdut.xlna.drive_outn))
    let buf_split_mv = 1000*(v(xdut.xbuf.drive_outp)-v(xdut.xbuf.drive_outn))
    echo "{$mode}_lna_split_mv = $&lna_split_mv"
    echo "{$mode}_buf_split_mv = $&buf_split_mv"

    foreach block lna buf
      set path = xdut.x$block
      alter @v.{$path}.vprobe_outp[acmag]=1
      alter @v.{$path}.vprobe_outn[acmag]=1
      alter @v.{$path}.vprobe_outn[acphase]=$phase
      ac dec 10 10k 1g
      let va = (v({$path}.drive_outp) + cos($phase*pi/180)*v({$path}.drive_outn))/2
      let ia = (i(v.{$path}.vprobe_outp) + cos($phase*pi/180)*i(v.{$path}.vprobe_outn))/2
      set voltage_run = $curplot
      alter @v.{$path}.vprobe_outp[acmag]=0
      alter @v.{$path}.vprobe_outn[acmag]=0

      alter @i.{$path}.iprobe_outp[acmag]=1
      alter @i.{$path}.iprobe_outn[acmag]=1
      alter @i.{$path}.iprobe_outn[acphase]=$phase
      ac dec 10 10k 1g
      let v1 = {$voltage_run}.va
      let i1 = {$voltage_run}.ia
      let v2 = (v({$path}.drive_outp) + cos($phase*pi/180)*v({$path}.drive_outn))/2
      let i2 = (i(v.{$path}.vprobe_outp) + cos($phase*pi/180)*i(v.{$path}.vprobe_outn))/2
      wrdata tian_{$block}_{$mode}_{$code}.txt v1 i1 v2 i2
      alter @i.{$path}.iprobe_outp[acmag]=0
      alter @i.{$path}.iprobe_outn[acmag]=0
      destroy all
    end
  end
end
.endc
.end
