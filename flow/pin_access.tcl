# Pin access is the one step of global routing that gains from threads; the repairs after it
# run on one, so the stock command is wrapped.
rename pin_access wk_pin_access
proc pin_access {args} {
  set_thread_count $::env(WK_ROUTE_THREADS)
  wk_pin_access {*}$args
  set_thread_count 1
}
