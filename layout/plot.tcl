# Run from build/layout under a display (xvfb-run): magic -d XR -noconsole -rcfile ... plot.tcl
# Magic colours a PNM plot from its display styles, which the null display does not load.
load tia_front_drawn
select top cell
expand
plot pnm tia_front.pnm 900
quit -noprompt
