# Kit error histogram of one corner and arc class
#
# otpole report runs this as
#   gnuplot -e "delay='D.dat'; transition='T.dat'; output='F.png'; heading='TEXT'" kit_error_histogram.gp
# Each data file holds one signed error a line in its first column, 100 (own - kit) / kit in percent.
# An empty name leaves its panel out.

# Print names as written, since enhanced text would set the digit after an underscore low
set terminal pngcairo noenhanced size 1000,800 font "sans,11"
set output output

# bin the errors by whole percent
width = 1.0
bin(x) = width * floor(x / width) + width / 2.0

# list the panels that have data
panels = ""
if (delay ne "") { panels = panels . " delay" }
if (transition ne "") { panels = panels . " transition" }
if (words(panels) == 0) { print "kit_error_histogram.gp: no data file given"; exit status 1 }

# share one error axis between the panels
low = 0.0
high = 0.0
do for [panel in panels] {
  stats value(panel) using 1 nooutput
  low = STATS_min < low ? STATS_min : low
  high = STATS_max > high ? STATS_max : high
}
set xrange [floor(low) - 1 : ceil(high) + 1]

set style fill solid 0.5 border -1
set boxwidth width
set grid ytics
set offsets 0, 0, graph 0.05, 0
set xlabel "error against the kit's table, 100 (own - kit) / kit (%)"
set ylabel "entries"
set arrow 1 from 0, graph 0 to 0, graph 1 nohead dashtype 2

set multiplot layout words(panels), 1 title heading
do for [panel in panels] {
  # take the figures before the count axis starts at zero, since stats drops values outside it
  file = value(panel)
  set autoscale y
  stats file using 1 nooutput
  signed = STATS_median
  count = STATS_records
  stats file using (abs($1)) nooutput
  set yrange [0:*]
  set title sprintf("%s tables: %d entries, median error %+.2f %%, median |error| %.2f %%", panel, count, signed, STATS_median)
  plot file using (bin($1)):(1.0) smooth frequency with boxes linecolor rgb "#4a7ab5" notitle
}
unset multiplot
