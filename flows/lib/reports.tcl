# ============================================================
# reports.tcl  Own entries of two NLDM reports side by side
# ============================================================

# Own values of one convention's kit entries, keyed {ARC TABLE SLEW_NS LOAD_PF}
proc read_own_entries {path convention} {
  set handle [open $path]
  set lines [split [read $handle] \n]
  close $handle

  set entries {}
  set arc ""
  set reading 0
  set number {[-+0-9.eE]+}
  foreach line $lines {
    if {[regexp {^kit (\S+) (met|missed) on its } $line -> arc]} {
      set reading 0
    } elseif {[regexp {^  (\S+) median } $line -> name]} {
      set reading [expr {$name eq $convention}]
    } elseif {[string match "    *" $line] && $arc ne ""} {
      if {!$reading} continue
      if {![regexp "^    (\\S+) slew_ns ($number) load_pf ($number) kit_load_pf $number own_ns ($number) kit_ns $number error \\S+ %( outside_kit_index)?\$" \
                $line -> table slew load own]} {
        error "$path: unparsed kit entry: $line"
      }
      set key [list $arc $table $slew $load]
      if {[dict exists $entries $key]} { error "$path: entry $key twice" }
      dict set entries $key $own
    } elseif {[string match "kit *" $line]} {
      error "$path: unparsed kit line: $line"
    } else {
      set arc ""
      set reading 0
    }
  }
  if {[dict size $entries] == 0} { error "$path: no $convention entries" }
  return $entries
}

# Difference of every entry of `other` from `reference`, in percent of the
# reference, keyed as the entries; each entry must be in the reference.
proc entry_differences {reference other} {
  set differences {}
  dict for {key value} $other {
    if {![dict exists $reference $key]} { error "entry $key has no reference" }
    set base [dict get $reference $key]
    if {$base == 0} { error "reference entry $key is zero" }
    dict set differences $key [expr {100.0 * ($value - $base) / $base}]
  }
  return $differences
}

# Worst difference of `other` from `reference` per {ARC TABLE}, in percent
# of the reference, with its slew and load. Both must hold the same keys.
proc worst_differences {reference other} {
  if {[lsort [dict keys $reference]] ne [lsort [dict keys $other]]} {
    error "the two reports hold different entries"
  }
  set worst {}
  dict for {key percent} [entry_differences $reference $other] {
    lassign $key arc table slew load
    set group [list $arc $table]
    if {![dict exists $worst $group] || abs($percent) > abs([lindex [dict get $worst $group] 0])} {
      dict set worst $group [list $percent $slew $load]
    }
  }
  return $worst
}

# Charge of a forced node from two ramps of the same edge, ramp times
# `fast` and `slow`: each raw charge is Q plus a DC part that scales with
# its ramp time, so Q = (slow * raw_fast - fast * raw_slow) / (slow - fast).
proc two_rate_charge {fast raw_fast slow raw_slow} {
  foreach value [list $fast $raw_fast $slow $raw_slow] {
    if {![string is double -strict $value]} { error "two_rate_charge: '$value' is no number" }
  }
  if {!($fast > 0 && $slow > $fast)} { error "two_rate_charge: ramp times must satisfy 0 < fast < slow" }
  return [expr {($slow * $raw_fast - $fast * $raw_slow) / ($slow - $fast)}]
}
