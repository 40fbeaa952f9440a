// MODEL PARAMETERS
// Round values of the order of the core's fitted ones, shared by both benches.
// t_wake is of the order of the start-up block's recharge and ready delay at slow.
function automatic void set_bench_parameters();
  i_base = 70.0e-9;
  i_unit = 2.4e-9;
  i_half = 1.2e-9;
  tc1 = 1.0e-4;
  tc2 = -1.5e-6;
  line = 0.01;
  t_ready = 4.0e-6;
  t_wake = 40.0e-6;
  t_ref = 27.0;
  v_ref_supply = 1.2;
  c_int = 6.1e-12;
  v_offset = 2.0e-3;
  t_decide = 50.0e-9;
endfunction

// Values of the order of the fast corner's: the MIM at bcs, the mirror a
// little weaker, and the comparator's delay at the short end
function automatic void set_fast_parameters();
  set_bench_parameters();
  i_base = 66.0e-9;
  i_unit = 2.1e-9;
  i_half = 1.05e-9;
  c_int = 5.49e-12;
  t_decide = 5.0e-9;
endfunction
