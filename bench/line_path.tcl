# ============================================================================
# line_path.tcl  -  line path circuit and lock point search
# ============================================================================

namespace eval line_path {
    # Search settings
    # Delays are read at the first ref edge after settle_time. Once the line
    # switches, vbn and vbp settle from their idle levels with a time
    # constant of about 2 ns. In the schematic at tt_1v80_27c, band 0 at
    # 800 MHz, the lock point found from edge 8 (8.95 ns) is 1.0 mV below
    # the one from edge 14, and 0.1 mV below from edge 11 (12.7 ns).
    variable settle_time     12.5e-9
    variable tolerance_delay 0.2e-12
    variable tolerance_vc    0.5e-3

    # Edges are printed to six digits, 0.01 ps near one period, so an error
    # read from two of them can pass the deck's tolerance and miss the
    # judge's by that much.
    variable print_resolution 0.01e-12

    # The search stops once its next step would be under a quarter of
    # tolerance_vc. At the full tolerance it stopped 2.3 ps short in band 3
    # at ff_1v89_n40c and 125 C, where the secants close slowly.
    variable max_steps       10
    variable steps_a_cycle   100

    # First guess of d(T/D)/dVc in 1/V, replaced by secants after one step
    variable first_slope     0.8

    # A band test passes when the first edge is short of the period by this
    # share, as the detector's early flag asks.
    variable early_margin    0.05

    # Settled reads
    # With settle_reads above zero, the edges are read settle_reads times,
    # settle_apart periods apart from the settle edge, at the search's best
    # Vc. A step that follows a clean step within settle_near of one period
    # is run long enough for these reads, because it is likely the last, and
    # only when the best step was not such a step does one more run follow.
    variable settle_reads    0
    variable settle_apart    8
    variable settle_near     10e-12
}

# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------

# Deck lines of the line path: clock driver, band code and line_en through
# kit buffers, input buffer, line, five tap buffers with their loads, and the
# bias with its vc port on vc_node. The IP's supply node is vdd, so a bench
# can ripple Vdd_ip. band is 0 to 3. line_en takes the time and level pairs
# of bench::control_source, and is high from the start by default.
proc line_path::circuit {setup band vc_node period {line_en {0 1}}} {
    if {$band ni {0 1 2 3}} {
        error "band must be 0 to 3, not $band"
    }
    set vdd [dict get $setup vdd]
    return "[bench::drivers $vdd $period]
* controls through kit buffers
[bench::level_source band0 [expr {$band & 1}] $vdd]
[bench::level_source band1 [expr {($band >> 1) & 1}] $vdd]
[bench::control_source line_en $line_en $vdd]

* blocks
Xinput clk_in line_en clk_buf en_latched vdd 0 dll_input_buffer
Xline clk_buf en_latched s0 s2 s4 s6 s8 vbn vbp vdd 0 dll_delay_line
Xtap_ref s0 ref     vdd 0 dll_tap_buffer
Xtap_90  s2 clk_90  vdd 0 dll_tap_buffer
Xtap_180 s4 clk_180 vdd 0 dll_tap_buffer
Xtap_270 s6 clk_270 vdd 0 dll_tap_buffer
Xtap_0   s8 clk_0   vdd 0 dll_tap_buffer
Xbias $vc_node band0 band1 vbn vbp vtop vbot ipump itvc vdd 0 dll_bias

* tap loads, 50 fF and one gate each
[bench::tap_loads]

* input diodes of the pump and the detector on the current outputs
XMpump ipump ipump vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtvc  itvc  itvc  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Window divider hint
* Without it one taps sample at ss_1v71_125c started its band tests with
* vmid near -2e8 V and the line dead.
[bench::window_nodeset $vdd]
"
}

# ----------------------------------------------------------------------------
# Search deck
# ----------------------------------------------------------------------------

# Index of the first ref edge at or after settle_time; the clock's first
# rising edge is at 0.2 ns.
proc line_path::settle_edge {period} {
    variable settle_time
    return [expr {max(3, int(ceil(($settle_time - 0.2e-9) / $period - 1e-9)) + 1)}]
}

# The .control part of the search. With band "search" it first runs the band
# tests in the sequencer's order, each from the idle line at vtop with the
# first edge read. The Vc search then interpolates on u = -error/delay,
# which is near linear in Vc because the delay goes with one over the line
# current: a secant on two points, an inverse parabola on three, and halving
# of the bracket when either lands outside it.
#
# The first-edge delay of the chosen band guides the first two steps only,
# because it reads a few ps off the settled delay. Until a step comes out
# long, no step goes more than three times as far as the one before. A step
# that loses edges counts as too long, and a guess below vbot is tried at
# vbot once the bracket is within 50 mV of it. When the clean steps span
# less than 5 mV at the end, one more step 10 mV away gives the slope. Each
# step prints its edges relative to ref, and the Tcl side judges them. Every
# run also prints the window levels at its start, which find_vc checks.
proc line_path::search_control {setup period searching_bands} {
    variable tolerance_delay
    variable tolerance_vc
    variable max_steps
    variable steps_a_cycle
    variable first_slope
    variable early_margin
    variable settle_reads
    variable settle_apart
    variable settle_near

    set vdd [dict get $setup vdd]
    set k [settle_edge $period]
    set step [format %.4e [expr {$period / $steps_a_cycle}]]
    # Run lengths
    # The ref path from the clock source to ref takes about 0.6 ns at ss in
    # band 0 and more in the slower bands, so 1.2 ns is allowed for it. A
    # band test reads first delays of up to one period, and a search step
    # delays of up to 1.4 periods. After band tests, a search step ends
    # 1.25 periods plus 0.15 ns after the ref edge it reads, taken from the
    # chosen band's first ref edge, because S0 is slower below vtop.
    set latency 1.2e-9
    set band_stop [format %.4e [expr {0.2e-9 + $latency + $period}]]
    set search_stop [format %.4e [expr {0.2e-9 + $latency + ($k + 0.4) * $period}]]
    set guided_stop [format %.4e [expr {($k + 0.25) * $period + 0.15e-9}]]
    set map [list \
        @VH@ [expr {$vdd / 2.0}] @VDD@ $vdd @T@ [format %.6e $period] @TPS@ [format %.6f [expr {$period * 1e12}]] \
        @STEP@ $step @BANDSTOP@ $band_stop @STOP@ $search_stop @GSTOP@ $guided_stop \
        @K@ $k @K1@ [expr {$k + 1}] @KM1@ [expr {$k - 1}] @KM2@ [expr {$k - 2}] \
        @LATE@ [format %.6e [expr {(1.0 - $early_margin) * $period}]] \
        @TOLE@ [format %.3e $tolerance_delay] @STEPV@ [format %.3e [expr {$tolerance_vc / 4}]] \
        @MAX@ $max_steps @SLOPE@ $first_slope \
        @READS@ $settle_reads @APART@ $settle_apart @NEAR@ [format %.3e $settle_near] \
        @SETTLESTOP@ [format %.4e [expr {$settle_apart * ($settle_reads - 1) * $period}]]]

    # Window levels
    # Direct Newton never converges on the operating point of this path, and
    # gmin stepping takes about 1000 iterations where source stepping takes
    # 400, so every run goes straight to source stepping. On KLU, source
    # stepping overflowed the kit's poly resistor and failed at two of the
    # twenty taps samples at ff_1v89_n40c. 1 Tohm on every node lets it
    # finish there, as in the loop, and draws about 1 pA from each node.
    set text {
.control
set num_threads=1
option noinit
option noopiter
option gminsteps=-1
option rshunt=1e12
save ref clk_90 clk_180 clk_270 clk_0 vtop vbot
op
let top_now = v(vtop)
let bot_now = v(vbot)
set top_text = "$&top_now"
set bot_text = "$&bot_now"
setplot const
destroy all
let top_v = $top_text
let bot_v = $bot_text
echo "line_path window $&top_v $&bot_v"
let guided = 0
let chosen = 0
let stop_now = @STOP@
}

    # Band tests
    if {$searching_bands} {
        append text {
let band = 1
let chosen = -2
let first0 = -1
let first1 = -1
let first2 = -1
let first3 = -1
let ref0 = 0
let ref1 = 0
let ref2 = 0
let ref3 = 0
while chosen eq -2
  let bit1 = floor(band / 2)
  let bit0 = band - 2 * bit1
  let level0 = bit0 * @VDD@
  let level1 = bit1 * @VDD@
  set level0_text = "$&level0"
  set level1_text = "$&level1"
  set vc_text = "$&top_v"
  alter vband0 dc = $level0_text
  alter vband1 dc = $level1_text
  alter vvc dc = $vc_text
  tran @STEP@ @BANDSTOP@ 0 @STEP@
@START@  let ref_1 = -1
  let fb_1 = -1
  meas tran ref_1 when v(ref)=@VH@ rise=1
  meas tran fb_1 when v(clk_0)=@VH@ rise=1
  let first_ps = -1
  if (ref_1 gt 0) and (fb_1 gt 0)
    let first_ps = (fb_1 - ref_1) * 1e12
  end
  set ref_text = "$&ref_1"
  set first_text = "$&first_ps"
  setplot const
  destroy all
  let ref_1 = $ref_text
  let first_ps = $first_text
  let first = first_ps * 1e-12
  echo "line_path band $&band ref $&ref_1 first_ps $&first_ps"
  let late = (first_ps lt 0) or (first gt @LATE@)
  if band eq 0
    let first0 = first
    let ref0 = ref_1
  end
  if band eq 1
    let first1 = first
    let ref1 = ref_1
  end
  if band eq 2
    let first2 = first
    let ref2 = ref_1
  end
  if band eq 3
    let first3 = first
    let ref3 = ref_1
  end
  if band eq 1
    if late
      let band = 0
    else
      let band = 2
    end
  else
    if band eq 0
      if late
        let chosen = -1
      else
        let chosen = 0
      end
    else
      if band eq 2
        if late
          let chosen = 1
        else
          let band = 3
        end
      else
        if late
          let chosen = 2
        else
          let chosen = 3
        end
      end
    end
  end
end
echo "line_path chosen $&chosen"
if chosen ge 0
  let guided = 1
  let bit1 = floor(chosen / 2)
  let bit0 = chosen - 2 * bit1
  let level0 = bit0 * @VDD@
  let level1 = bit1 * @VDD@
  set level0_text = "$&level0"
  set level1_text = "$&level1"
  alter vband0 dc = $level0_text
  alter vband1 dc = $level1_text
  let guide = first0
  let stop_now = ref0 + @GSTOP@
  if chosen eq 1
    let guide = first1
    let stop_now = ref1 + @GSTOP@
  end
  if chosen eq 2
    let guide = first2
    let stop_now = ref2 + @GSTOP@
  end
  if chosen eq 3
    let guide = first3
    let stop_now = ref3 + @GSTOP@
  end
end
}
    }

    # Vc search
    append text {
if chosen ge 0
  let hi_v = top_v
  let lo_v = bot_v
  let have = 0
  let v1 = 0
  let u1 = 0
  let v2 = 0
  let u2 = 0
  let v3 = 0
  let u3 = 0
  let vc_now = top_v
  let vc_last = top_v + 0.2
  let guide_held = guided
  if guided
    let vc_last = top_v
    let have = 1
    let v1 = top_v
    let u1 = @T@ / guide - 1
    let vc_now = v1 - u1 / @SLOPE@
    if vc_now le lo_v
      let vc_now = (hi_v + lo_v) / 2
    end
  end
  let step_count = 0
  let searching = 1
  let slope_step = 0
  let span_lo = 0
  let span_hi = 0
  let clean_count = 0
  let best_have = 0
  let best_abs = 0
  let best_vc = 0
  let best_long = 0
  let best_run = 0
  let long_now = 0
  let last_abs = 1
  while searching
    let step_count = step_count + 1
    let outcome = 0
    set vc_text = "$&vc_now"
    alter vvc dc = $vc_text
    set stop_text = "$&stop_now"
@LONGSTOP@    tran @STEP@ $stop_text 0 @STEP@
@START@@LONGREADS@@EDGES@    let clean = 0
    if found
      let clean = (abs(edge_fb1 - edge_fb2 - @TPS@) lt 0.1 * @TPS@) and (abs(edge_fb0 - edge_fb1 - @TPS@) lt 0.1 * @TPS@)
    end
    if clean
      let error = (edge_fb0 - edge_next) * 1e-12
      let delay = edge_fb0 * 1e-12
      let u = -error / delay
      if (best_have eq 0) or (abs(error) lt best_abs)
        let best_have = 1
        let best_abs = abs(error)
        let best_vc = vc_now
        let best_long = long_now
        let best_run = step_count
      end
      let last_abs = abs(error)
      if error lt 0
        let hi_v = vc_now
      else
        let lo_v = vc_now
      end
      if clean_count eq 0
        let span_lo = vc_now
        let span_hi = vc_now
      end
      let clean_count = clean_count + 1
      if vc_now lt span_lo
        let span_lo = vc_now
      end
      if vc_now gt span_hi
        let span_hi = vc_now
      end
      if have eq 3
        let v1 = v2
        let u1 = u2
        let v2 = v3
        let u2 = u3
        let v3 = vc_now
        let u3 = u
      end
      if (have eq 2) and (guide_held eq 1)
        let v1 = v2
        let u1 = u2
        let v2 = vc_now
        let u2 = u
        let guide_held = 0
        let have = 4
      end
      if have eq 2
        let v3 = vc_now
        let u3 = u
        let have = 3
      end
      if have eq 4
        let have = 2
      end
      if have eq 1
        let v2 = vc_now
        let u2 = u
        let have = 2
      end
      if have eq 0
        let v1 = vc_now
        let u1 = u
        let have = 1
      end
      if abs(error) le @TOLE@
        let outcome = 1
      end
      if (step_count eq 1) and (guided eq 0) and (error gt 0)
        let outcome = 2
      end
      if (error lt 0) and (vc_now le bot_v)
        let outcome = 2
      end
    else
      let last_abs = 1
      let lo_v = vc_now
      if (step_count eq 1) and (guided eq 0)
        let outcome = 2
      end
    end
    if (slope_step eq 1) or (step_count ge @MAX@)
      let outcome = 2
    end
    if outcome eq 0
      let vc_next = (hi_v + lo_v) / 2
      if have eq 1
        let vc_next = v1 - u1 / @SLOPE@
      end
      if have eq 2
        if u2 ne u1
          let vc_next = v2 - u2 * (v2 - v1) / (u2 - u1)
        end
      end
      if have eq 3
        if (u1 ne u2) and (u1 ne u3) and (u2 ne u3)
          let vc_next = v1 * u2 * u3 / ((u1 - u2) * (u1 - u3)) + v2 * u1 * u3 / ((u2 - u1) * (u2 - u3)) + v3 * u1 * u2 / ((u3 - u1) * (u3 - u2))
        end
      end
      if (lo_v eq bot_v) and (abs(vc_next - vc_now) gt 3 * abs(vc_now - vc_last))
        let vc_next = vc_now - 3 * abs(vc_now - vc_last)
      end
      let vc_next_raw = vc_next
      if (vc_next le lo_v) or (vc_next ge hi_v)
        let vc_next = (hi_v + lo_v) / 2
        if (vc_next_raw le lo_v) and (lo_v eq bot_v) and (hi_v - bot_v lt 0.05)
          let vc_next = bot_v
        end
      end
      if abs(vc_next - vc_now) lt @STEPV@
        let outcome = 1
      else
        let vc_last = vc_now
        let vc_now = vc_next
      end
    end
    if outcome eq 1
      let outcome = 2
      if span_hi - span_lo lt 5e-3
        let slope_step = 1
        let outcome = 0
        let vc_now = vc_now - 0.01
        if vc_now le bot_v
          let vc_now = vc_now + 0.02
        end
      end
    end
    if outcome eq 2
      let searching = 0
    end
  end
end
}

    # Settled reads
    if {$settle_reads > 0} {
        append text {
if chosen ge 0
  if best_have
    if best_long eq 0
      let vc_now = best_vc
      let settle_run = 0
      let best_run = 0
      set vc_text = "$&vc_now"
      alter vvc dc = $vc_text
      let settle_stop = stop_now + @SETTLESTOP@
      set stop_text = "$&settle_stop"
      tran @STEP@ $stop_text 0 @STEP@
@START@@SETTLEEDGES@      setplot const
      destroy all
    end
    echo "line_path settled $&best_run"
  end
end
}
    }
    append text {
echo "line_path end"
.endc
}
    set long_stop ""
    set long_reads ""
    if {$settle_reads > 0} {
        set long_stop [string cat \
            "    let long_now = 0\n" \
            "    if (last_abs lt @NEAR@) and (slope_step eq 0)\n" \
            "      let long_now = 1\n" \
            "      let long_stop = stop_now + @SETTLESTOP@\n" \
            "      set stop_text = \"\$&long_stop\"\n" \
            "    end\n"]
        set long_reads "    if long_now\n      let settle_run = step_count\n[settle_edges $period]    end\n"
    }
    set start "  let start_top = v(vtop)\[0\]\n  let start_bot = v(vbot)\[0\]\n"
    append start "  echo \"line_path start \$&start_top \$&start_bot\"\n"
    set edges [list @EDGES@ [step_edges] @SETTLEEDGES@ [settle_edges $period] \
                   @LONGSTOP@ $long_stop @LONGREADS@ $long_reads @START@ $start]
    return [string map $map [string map $edges $text]]
}


# The .control lines of one search step's edges, printed as a step line.
# The ref edge is taken by count, and its pulse is then followed tap by
# tap, each edge the first after the one before, so a pulse swallowed
# after the line opens (band 3 at ss_1v71_125c, 400 MHz, near 0.87 V) does
# not pair ref with the next pulse. This holds while every tap spacing is
# shorter than one period. The two clk_0 edges before the followed one are
# the first after 2.5 and 1.5 periods back, and must each be a period
# apart for the step to count as clean.
proc line_path::step_edges {} {
    return {    let ref_k = -1
    let ref_k1 = -1
    let tap_90 = -1
    let tap_180 = -1
    let tap_270 = -1
    let fb_k = -1
    let fb_km1 = -1
    let fb_km2 = -1
    meas tran ref_k when v(ref)=@VH@ rise=@K@
    meas tran ref_k1 when v(ref)=@VH@ rise=@K1@
    if ref_k gt 0
      set from_text = "$&ref_k"
      meas tran tap_90 when v(clk_90)=@VH@ rise=1 td=$from_text
    end
    if tap_90 gt 0
      set from_text = "$&tap_90"
      meas tran tap_180 when v(clk_180)=@VH@ rise=1 td=$from_text
    end
    if tap_180 gt 0
      set from_text = "$&tap_180"
      meas tran tap_270 when v(clk_270)=@VH@ rise=1 td=$from_text
    end
    if tap_270 gt 0
      set from_text = "$&tap_270"
      meas tran fb_k when v(clk_0)=@VH@ rise=1 td=$from_text
    end
    if fb_k gt 0
      let from = fb_k - 1.5 * @T@
      set from_text = "$&from"
      meas tran fb_km1 when v(clk_0)=@VH@ rise=1 td=$from_text
      let from = fb_k - 2.5 * @T@
      set from_text = "$&from"
      meas tran fb_km2 when v(clk_0)=@VH@ rise=1 td=$from_text
    end
    let found = (ref_k gt 0) and (ref_k1 gt 0) and (fb_km2 gt 0) and (fb_km1 gt 0) and (fb_k gt 0)
    let found = found and (tap_90 gt 0) and (tap_180 gt 0) and (tap_270 gt 0)
    let edge_next = 0
    let edge_fb2 = 0
    let edge_fb1 = 0
    let edge_fb0 = 0
    let edge_90 = 0
    let edge_180 = 0
    let edge_270 = 0
    if found
      let edge_next = (ref_k1 - ref_k) * 1e12
      let edge_fb2 = (fb_km2 - ref_k) * 1e12
      let edge_fb1 = (fb_km1 - ref_k) * 1e12
      let edge_fb0 = (fb_k - ref_k) * 1e12
      let edge_90 = (tap_90 - ref_k) * 1e12
      let edge_180 = (tap_180 - ref_k) * 1e12
      let edge_270 = (tap_270 - ref_k) * 1e12
    end
    set t0 = "$&found"
    set t1 = "$&ref_k"
    set t2 = "$&edge_next"
    set t3 = "$&edge_fb2"
    set t4 = "$&edge_fb1"
    set t5 = "$&edge_fb0"
    set t6 = "$&edge_90"
    set t7 = "$&edge_180"
    set t8 = "$&edge_270"
    setplot const
    destroy all
    let found = $t0
    let ref_k = $t1
    let edge_next = $t2
    let edge_fb2 = $t3
    let edge_fb1 = $t4
    let edge_fb0 = $t5
    let edge_90 = $t6
    let edge_180 = $t7
    let edge_270 = $t8
    echo "line_path step $&step_count vc $&vc_now found $&found ref $&ref_k edges_ps $&edge_next $&edge_fb2 $&edge_fb1 $&edge_fb0 $&edge_90 $&edge_180 $&edge_270"
}
}

# The same edges for each settled read, settle_apart periods apart from the
# settle edge, each printed as a settle line with its run and ref edge
# index. The run's waveform must stay for the next read, so the values are
# not moved to the const plot here.
proc line_path::settle_edges {period} {
    variable settle_reads
    variable settle_apart
    set one [step_edges]
    set cut [string first "    set t0 = " $one]
    set one [string range $one 0 [expr {$cut - 1}]]
    set k [settle_edge $period]
    set text ""
    for {set read 0} {$read < $settle_reads} {incr read} {
        set edge [expr {$k + $read * $settle_apart}]
        append text [string map [list rise=@K@ rise=$edge rise=@K1@ rise=[expr {$edge + 1}]] $one]
        append text "    echo \"line_path settle \$&settle_run $edge vc \$&vc_now found \$&found ref \$&ref_k edges_ps \$&edge_next \$&edge_fb2 \$&edge_fb1 \$&edge_fb0 \$&edge_90 \$&edge_180 \$&edge_270\"\n"
    }
    return $text
}

# ----------------------------------------------------------------------------
# Reading the printed steps
# ----------------------------------------------------------------------------

# Parses the line_path lines of a search log into a dict: window {vtop vbot},
# starts (list of {vtop vbot} at the start of each run), bands (list of
# {band ref first_delay}), chosen, steps (list of dicts with
# index, vc, found, ref and edges) and ended (1 once the closing line is
# printed), settles (list of dicts with run, edge, vc, found, ref and
# edges) from the settled reads, and settled, the run whose reads count: a
# search step, or 0 for the run after the search. Edges are the next ref edge, three clk_0 edges and the clk_90,
# clk_180 and clk_270 edges, in seconds from the measured ref edge; a step
# that missed an edge has found 0. A line_path line of another shape fails.
proc line_path::parse_log {text} {
    set result [dict create window {} starts {} bands {} chosen {} steps {} settles {} settled {} ended 0]
    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    set seven [lrepeat 7 $number]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "line_path *" $line]} {
            continue
        }
        set fields [lrange [regexp -all -inline {\S+} $line] 1 end]
        set kind [lindex $fields 0]
        set values [lrange $fields 1 end]
        switch -- $kind {
            window  { set shape [list $number $number] }
            start   { set shape [list $number $number] }
            band    { set shape [list $number ref $number first_ps $number] }
            chosen  { set shape [list $number] }
            step    { set shape [list $number vc $number found {[01]} ref $number edges_ps {*}$seven] }
            settle  { set shape [list $number $number vc $number found {[01]} ref $number edges_ps {*}$seven] }
            settled { set shape [list $number] }
            end     { set shape {} }
            default { error "unknown search line: $line" }
        }
        if {[llength $values] != [llength $shape]} {
            error "garbled search line: $line"
        }
        foreach value $values pattern $shape {
            if {![regexp "^$pattern\$" $value]} {
                error "garbled search line: $line"
            }
        }
        switch -- $kind {
            window {
                dict set result window $values
            }
            start {
                dict lappend result starts $values
            }
            band {
                lassign $values band - ref - first
                set first [expr {$first < 0 ? -1 : $first * 1e-12}]
                dict lappend result bands [list [expr {int($band)}] $ref $first]
            }
            chosen {
                dict set result chosen [expr {int([lindex $values 0])}]
            }
            settled {
                dict set result settled [expr {int([lindex $values 0])}]
            }
            settle {
                lassign $values run edge - vc - found - ref -
                set edges [lmap value [lrange $values 9 end] {expr {$value * 1e-12}}]
                dict lappend result settles [dict create run [expr {int($run)}] edge [expr {int($edge)}] \
                    vc $vc found $found ref $ref edges $edges]
            }
            step {
                lassign $values index - vc - found - ref -
                set edges [lmap value [lrange $values 8 end] {expr {$value * 1e-12}}]
                dict lappend result steps [dict create index [expr {int($index)}] vc $vc \
                    found $found ref $ref edges $edges]
            }
            end {
                dict set result ended 1
            }
        }
    }
    return $result
}

# Figures of one step: clean (every edge found, and the last two clk_0
# periods within 10 % of the period, so no pulse was lost), error (clk_0
# against the next ref edge), delay (ref to clk_0) and the four spacings
# ref to clk_90 to clk_180 to clk_270 to clk_0.
proc line_path::step_figures {step period} {
    if {![dict get $step found]} {
        return [dict create clean 0]
    }
    lassign [dict get $step edges] next fb2 fb1 fb0 tap90 tap180 tap270
    set clean [expr {abs($fb1 - $fb2 - $period) < 0.1 * $period && abs($fb0 - $fb1 - $period) < 0.1 * $period}]
    return [dict create clean $clean error [expr {$fb0 - $next}] delay $fb0 \
                spacings [list $tap90 [expr {$tap180 - $tap90}] [expr {$tap270 - $tap180}] [expr {$fb0 - $tap270}]]]
}

# ----------------------------------------------------------------------------
# Slope
# ----------------------------------------------------------------------------

# dD/dVc at vc from points {vc delay}: a parabola through the point at vc and
# the two nearest points at least 2 mV from those already taken, or a secant
# when only one such point exists. The line's delay falls as Vc rises, so the
# slope is negative.
proc line_path::slope {points vc} {
    set order [lsort -real -index 0 [lmap point $points {
        list [expr {abs([lindex $point 0] - $vc)}] {*}$point
    }]]
    set chosen {}
    foreach item $order {
        set x [lindex $item 1]
        set apart 1
        foreach taken $chosen {
            if {abs($x - [lindex $taken 0]) < 2e-3} {
                set apart 0
            }
        }
        if {$apart} {
            lappend chosen [lrange $item 1 2]
        }
        if {[llength $chosen] == 3} {
            break
        }
    }
    if {[llength $chosen] < 2} {
        error "slope needs two points at least 2 mV apart, got [llength $chosen]"
    }
    if {abs([lindex $chosen 0 0] - $vc) > 1e-12} {
        error "slope: no point at vc = $vc"
    }
    lassign [lindex $chosen 0] x0 y0
    lassign [lindex $chosen 1] x1 y1
    set first [expr {($y1 - $y0) / ($x1 - $x0)}]
    if {[llength $chosen] == 2} {
        return $first
    }
    lassign [lindex $chosen 2] x2 y2
    set second [expr {($y2 - $y0) / ($x2 - $x0)}]
    set curvature [expr {($second - $first) / ($x2 - $x1)}]
    return [expr {$first - $curvature * ($x1 - $x0)}]
}

# ----------------------------------------------------------------------------
# Judging the search
# ----------------------------------------------------------------------------

# Result of a parsed search log for the given band (or "search") and period:
# a dict with band, vc, delay, error, spacings, kdl, runs, vtop, vbot,
# first_delays (band -> first-edge delay of the band tests) and
# settled_reads (the step figures of each settled read, with its edge and
# vc; empty when settle_reads is 0). Fails when the
# band cannot reach one period between vbot and vtop, when no step passes
# every edge, or when the search did not close on its tolerance.
proc line_path::judge {parsed band period} {
    variable tolerance_delay
    variable tolerance_vc
    variable early_margin
    variable print_resolution
    set closed_delay [expr {$tolerance_delay + $print_resolution}]

    if {![dict get $parsed ended]} {
        error "the search log stops before its end"
    }
    if {[llength [dict get $parsed window]] != 2} {
        error "the search log gives no vtop and vbot"
    }
    lassign [dict get $parsed window] vtop vbot

    # Band tests
    set first_delays [dict create]
    set runs 0
    set guided [expr {$band eq "search"}]
    if {$guided} {
        foreach test [dict get $parsed bands] {
            lassign $test tested ref first
            if {$ref <= 0} {
                error "band $tested test: no reference edge"
            }
            dict set first_delays $tested $first
            incr runs
        }
        set lookup [list apply {{delays band} {
            if {![dict exists $delays $band]} {
                error "band $band was not tested"
            }
            set delay [dict get $delays $band]
            expr {$delay < 0 ? 1e99 : $delay}
        }} $first_delays]
        set expected [measure::band_search $lookup $period $early_margin]
        set chosen [dict get $parsed chosen]
        if {$chosen eq {} || $chosen != $expected} {
            error "band search in the deck chose '$chosen', the tests give $expected"
        }
        if {$expected < 0} {
            error "no band is early at [format %.4g [expr {1e-6 / $period}]] MHz: band 0 is late"
        }
        set band $expected
    }

    # Vc steps
    set steps [dict get $parsed steps]
    if {[llength $steps] == 0} {
        error "band $band: the search made no step"
    }
    set points {}
    set best {}
    set short_side {}
    set long_side {}
    foreach step $steps {
        incr runs
        set figures [step_figures $step $period]
        set vc [dict get $step vc]
        if {![dict get $figures clean]} {
            lappend long_side $vc
            continue
        }
        set error [dict get $figures error]
        lappend points [list $vc [dict get $figures delay]]
        if {$error < 0} {
            lappend short_side $vc
        } else {
            lappend long_side $vc
        }
        if {$best eq {} || abs($error) < abs([dict get $best error])} {
            set best [dict merge $figures [dict create vc $vc]]
        }
    }
    set first_step [lindex $steps 0]
    if {!$guided && abs([dict get $first_step vc] - $vtop) < 1e-6} {
        set figures [step_figures $first_step $period]
        if {![dict get $figures clean]} {
            error [format "band %s cannot reach one period: at vtop (%.4f V) no clean clk_0 edge comes within 1.4 periods, so the line is too slow or loses edges" $band $vtop]
        }
        if {[dict get $figures error] > 0} {
            error [format "band %s cannot reach one period: at vtop (%.4f V) the delay is %.2f ps, longer than %.2f ps" \
                       $band $vtop [expr {[dict get $figures delay] * 1e12}] [expr {$period * 1e12}]]
        }
    }
    if {$best eq {}} {
        error "band $band: the line loses edges at every step of the search"
    }
    set error [dict get $best error]
    if {abs($error) > $closed_delay} {
        set lowest [lindex [lsort -real $short_side] 0]
        if {[llength $long_side] == 0 && $lowest ne {} && $lowest - $vbot < $tolerance_vc} {
            error [format "band %s cannot reach one period: at %.4f V (vbot %.4f V) the delay is %.2f ps" \
                       $band $lowest $vbot [expr {[dict get $best delay] * 1e12}]]
        }
    }
    set kdl [slope $points [dict get $best vc]]
    if {abs($error) > $closed_delay && abs($error / $kdl) > $tolerance_vc} {
        error [format "band %s: the search did not close in %d steps (best error %.3f ps at %.4f V)" \
                   $band [llength $steps] [expr {$error * 1e12}] [dict get $best vc]]
    }
    # Settled reads
    variable settle_reads
    set reads {}
    if {$settle_reads > 0} {
        set settles [dict get $parsed settles]
        set run [dict get $parsed settled]
        if {$run eq {}} {
            error "band $band: the search log names no settled run"
        }
        if {$run == 0} {
            incr runs
        }
        foreach read $settles {
            if {[dict get $read run] == $run} {
                lappend reads [dict merge [step_figures $read $period] \
                                   [dict create edge [dict get $read edge] vc [dict get $read vc]]]
            }
        }
        if {[llength $reads] != $settle_reads} {
            error "band $band: settled run $run printed [llength $reads] reads, not $settle_reads"
        }
    }

    return [dict create band $band vc [dict get $best vc] delay [dict get $best delay] error $error \
                spacings [dict get $best spacings] kdl $kdl \
                runs $runs vtop $vtop vbot $vbot first_delays $first_delays settled_reads $reads]
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

# Searches Vc for a delay of one period from buffered S0 to buffered S8 at
# the given frequency, in one ngspice process so that the models load once.
# band is 0 to 3, or "search" to pick it by the band tests first. The deck
# and its log are written in the setup's folder. Returns the dict of judge.
proc line_path::find_vc {setup band frequency} {
    set period [expr {1.0 / $frequency}]
    set searching [expr {$band eq "search"}]
    set start_band [expr {$searching ? 1 : $band}]
    set name [format "line_path_b%s_%dmhz" $band [expr {round($frequency / 1e6)}]]
    set body "[circuit $setup $start_band vc $period]
* control voltage, a bench stimulus
Vvc vc 0 DC 0.8
[search_control $setup $period $searching]"
    set deck [bench::write_deck $setup $name "line path lock point search, band $band, [format %.4g [expr {$frequency / 1e6}]] MHz" $body klu]
    set text [run_search $setup $deck]
    set parsed [parse_log $text]
    check_starts $parsed [dict get $setup vdd]
    return [judge $parsed $band $period]
}

# Fails unless every run of a search started with its window levels in order
# between the rails, or when no run printed them.
proc line_path::check_starts {parsed vdd} {
    set starts [dict get $parsed starts]
    if {[llength $starts] == 0} {
        error "the search printed no window levels at the start of its runs"
    }
    foreach levels $starts {
        bench::check_window {*}$levels $vdd
    }
}

# Runs a search deck and returns its log. Any ngspice error other than a
# measure that found no edge, which the search expects, stops the bench.
proc line_path::run_search {setup deck} {
    set log [file rootname $deck].log
    set here [pwd]
    cd [dict get $setup dir]
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp {^\s*Error: measure\s} $line] || [regexp {^\s*meas tran .* failed!$} $line]} {
            continue
        }
        foreach pattern {{[Ee]rror} {aborted} {[Tt]imestep too small}} {
            if {[regexp $pattern $line]} {
                error "ngspice failed on [file tail $deck]: [string trim $line] (see $log)"
            }
        }
    }
    if {$status} {
        error "ngspice exited with an error on [file tail $deck]: $message (see $log)"
    }
    return $text
}
