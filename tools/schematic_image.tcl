# ---------------------------------------------------------------------------
# schematic_image.tcl  renders a schematic to a PNG under xschem
# ---------------------------------------------------------------------------

# The kit's capacitor symbol shows its value through ev, which cannot read
# SI suffixes such as 17.3u. Expand them so that the picture shows a value
# and not the whole expression.
proc ev {args} {
  set expression [join $args]
  foreach {suffix scale} {f e-15 p e-12 n e-9 u e-6 m e-3} {
    regsub -all "(\[0-9.\]+)$suffix\\M" $expression "(\\1$scale)" expression
  }
  if {[catch {uplevel #0 expr $expression} value]} {
    return $args
  }
  return [to_eng $value]
}

set image  $env(IMAGE)
set width  $env(IMAGE_WIDTH)
set height $env(IMAGE_HEIGHT)

xschem zoom_full
xschem print png $image $width $height
xschem exit closewindow force
