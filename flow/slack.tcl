# Slack summary lines

# Write one section of the corner report, which flow/figures.py reads: a header, then the worst
# slack, or INF where no path is timed.
proc write_slack {file corner check side slack} {
  puts $file "== $corner $check"
  if {abs($slack) > 1e6} {
    puts $file "worst slack $side INF"
  } else {
    puts $file "worst slack $side [format %.4f $slack]"
  }
}
