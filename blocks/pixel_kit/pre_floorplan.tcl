# Before the floorplan's timing repair: the delay gate that makes the count
# pulse's width is a buffer to the resizer, which would remove it and leave
# the flip-flop's reset on its own output, a race. global_connect skips an
# instance that is not to be touched, so its supply pins are joined first.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch [get_cells pulse_delay]
