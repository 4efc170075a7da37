# router threads
set_thread_count $::env(WK_ROUTE_THREADS)

# The first pass takes the access points that global routing left in the database. A pass
# after the router's own antenna repair must compute them anew, since a new diode has none
# (DRT-0218).
rename detailed_route wk_detailed_route
proc detailed_route {args} {
  if {![info exists ::wk_first_pass_done]} {
    set ::wk_first_pass_done 1
    lappend args -no_pin_access
  }
  wk_detailed_route {*}$args
}
