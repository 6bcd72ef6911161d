`timescale 1ns / 1ps

module skobal_afe_model #(
    parameter string PARAMS = ""
) (
    input  logic ref_en,
    input  logic servo_en,
    input  logic core_en,
    input  logic low_gain,
    input  logic low_power,
    output real  i_lna_ma,
    output logic settled,
    output real  gain_db,
    output real  nf_db,
    output real  iip3_dbm
);

  // units: ns, V, uA, uS, pF, MHz; uA / pF = 1e-3 V/ns
  localparam real DT = 0.1;
  localparam longint DT_PS = 100;
  localparam real PI = 3.141592653589793;
  localparam real BAND = 0.02;

  // element parameters at one corner (model_core, loop, startup, rf and noise benches)
  real vdda;
  real iref0, t_ref;                      // reference current and its start delay
  real v_ib0, g_ib, c_ib, c_ib_off;       // op-amp bias diode node, on and below threshold
  real v_nx0, g_nx, c_nx, c_nx_off;       // servo reference: mirror diode node
  real v_rt0, g_rt, c_rt;                 // servo reference: VRT, diode MP0b at 8 IREF
  real err_off, k_rep, v_g0;              // replica: T - VRT with it off, its gain at VG0, VG0
  real gbw, slew;                         // op-amp in place
  real v_g_wake;                          // op-amp output 20 ns into a wake from sleep
  real f_unity, pm;                       // servo loop
  real tau_ct, v_ct0, i0, gm_lna;         // Riso.Cct, LNA bias and gm from the centre tap
  real gain0_db, nf0_db;                  // at 2.44 GHz, settled

  // per mode, indexed {low_gain, low_power}
  real i_lp;                              // LNA current in LOW_POWER
  real gain_mode[4], nf_mode[4];          // at 2.44 GHz, settled
  real iip3_normal, iip3_lp, iip3_lg_step;  // LOW_GAIN's shift, either power mode
  real tau_lg;                            // LOW_GAIN switch

  // derived
  real vov_ib, vov_nx, vov_rt, vov_rep, vov_lna, r_t, w_u, tau_2;
  real v_g_lp, ratio_lp;
  real a_2, a_ct, a_lg;                   // each lag's decay over one step

  // state
  real iref, v_ib, v_nx, v_rt, v_int, v_g, v_ct;
  real x_lg;                              // LOW_GAIN switch, 0 off to 1 on
  bit idle;                               // every enable low at the last step
  bit servo_on;                           // servo_en high at the last step
  real i_rf, x_rf;                        // current and switch at the last RF update
  logic [1:0] m_rf;
  real t_ref_start;

  function automatic real share(input real v, input real v_final, input real vov);
    real x;
    x = (v - v_final + vov) / vov;
    return (x > 0.0) ? x * x : 0.0;
  endfunction

  // a diode node's capacitance: its gates are off below threshold
  function automatic real node_c(input real v, input real v_final, input real vov, input real c_on,
                                 input real c_off);
    return (v < v_final - vov) ? c_off : c_on;
  endfunction

  function automatic real clamp(input real x, input real lo, input real hi);
    return (x < lo) ? lo : ((x > hi) ? hi : x);
  endfunction

  task automatic read_params(input string file);
    int fd, n;
    string line, name;
    real value;
    int seen;
    seen = 0;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "skobal_afe_model: cannot open parameter file '%s'", file);
    while ($fgets(line, fd) != 0) begin
      if (line.len() < 3 || line.substr(0, 0) == "#") continue;
      n = $sscanf(line, "%s = %f", name, value);
      if (n != 2) $fatal(1, "skobal_afe_model: unparsed line in %s: %s", file, line);
      seen++;
      if (name == "v_dda") vdda = value;
      else if (name == "iref_ua") iref0 = value;
      else if (name == "t_ref_ns") t_ref = value;
      else if (name == "v_ib") v_ib0 = value;
      else if (name == "g_ib_us") g_ib = value;
      else if (name == "c_ib_pf") c_ib = value;
      else if (name == "c_ib_off_pf") c_ib_off = value;
      else if (name == "v_nx") v_nx0 = value;
      else if (name == "g_nx_us") g_nx = value;
      else if (name == "c_nx_pf") c_nx = value;
      else if (name == "c_nx_off_pf") c_nx_off = value;
      else if (name == "v_rt") v_rt0 = value;
      else if (name == "g_rt_us") g_rt = value;
      else if (name == "c_rt_pf") c_rt = value;
      else if (name == "err_off_v") err_off = value;
      else if (name == "k_rep") k_rep = value;
      else if (name == "v_g") v_g0 = value;
      else if (name == "gbw_mhz") gbw = value;
      else if (name == "slew_v_us") slew = value;
      else if (name == "v_g_wake") v_g_wake = value;
      else if (name == "f_unity_mhz") f_unity = value;
      else if (name == "pm_deg") pm = value;
      else if (name == "tau_ct_ns") tau_ct = value;
      else if (name == "v_ct") v_ct0 = value;
      else if (name == "i_lna_ma") i0 = value;
      else if (name == "gm_lna_ms") gm_lna = value;
      else if (name == "gain_db") gain0_db = value;
      else if (name == "nf_db") nf0_db = value;
      else if (name == "i_lna_lp_ma") i_lp = value;
      else if (name == "gain_lp_db") gain_mode[1] = value;
      else if (name == "nf_lp_db") nf_mode[1] = value;
      else if (name == "gain_lg_db") gain_mode[2] = value;
      else if (name == "nf_lg_db") nf_mode[2] = value;
      else if (name == "gain_lglp_db") gain_mode[3] = value;
      else if (name == "nf_lglp_db") nf_mode[3] = value;
      else if (name == "iip3_dbm") iip3_normal = value;
      else if (name == "iip3_lp_dbm") iip3_lp = value;
      else if (name == "iip3_lg_step_db") iip3_lg_step = value;
      else if (name == "tau_lg_ns") tau_lg = value;
      else seen--;
    end
    $fclose(fd);
    if (seen != 39) $fatal(1, "skobal_afe_model: %s gives %0d of the 39 parameters", file, seen);
  endtask

  initial begin
    string file;
    file = PARAMS;
    if (file == "" && !$value$plusargs("model_params=%s", file))
      $fatal(1, "skobal_afe_model: no parameter file (PARAMS or +model_params=)");
    read_params(file);

    // square-law overdrives from each device's current over its gm
    vov_ib = 2.0 * iref0 / g_ib;
    vov_nx = 2.0 * iref0 / g_nx;
    vov_rt = 2.0 * 8.0 * iref0 / g_rt;
    vov_rep = 2.0 * err_off / k_rep;
    vov_lna = 2.0 * i0 / gm_lna;
    r_t = err_off / (7.0 * iref0);
    w_u = 2.0 * PI * gbw * 1e-3;
    // second pole of the loop, placed by its phase margin at the crossover; none at 90 degrees or more
    tau_2 = (pm < 90.0) ? $tan((90.0 - pm) * PI / 180.0) / (2.0 * PI * f_unity * 1e-3) : 0.0;
    a_2 = (tau_2 > 0.0) ? $exp(-DT / tau_2) : 0.0;
    a_ct = $exp(-DT / tau_ct);
    a_lg = (tau_lg > 0.0) ? $exp(-DT / tau_lg) : 0.0;
    gain_mode[0] = gain0_db;
    nf_mode[0] = nf0_db;

    // LOW_POWER lowers the replica's source current. Its ratio to the normal one is the replica's
    // share at the gate voltage where the LNA's law gives the LOW_POWER current (CT = VG at DC).
    v_g_lp = v_g0 - vov_lna * (1.0 - $sqrt(i_lp / i0));
    ratio_lp = share(v_g_lp, v_g0, vov_rep);

    iref = 0.0;
    v_ib = 0.0;
    v_nx = 0.0;
    v_rt = vdda;
    v_int = 0.0;
    v_g = 0.0;
    v_ct = 0.0;
    x_lg = 0.0;
    idle = 1'b0;
    servo_on = 1'b0;
    i_rf = -1.0;
    x_rf = 0.0;
    m_rf = 2'b00;
    t_ref_start = 0.0;
    i_lna_ma = 0.0;
    settled = 1'b0;
    gain_db = -100.0;
    nf_db = 100.0;
    iip3_dbm = iip3_normal;
  end

  always @(posedge ref_en) t_ref_start <= $realtime;

  // A step with every enable low leaves the model reset, so until one of them changes the steps
  // are skipped, and the next one is taken on the same 0.1 ns grid as before. Long sleeps then
  // cost nothing in the sequencer's bench.
  always begin : step
    real s_ib, s_nx, s_rt, q, e, rate, i_rt, ratio, i_target, lg;
    logic [1:0] m_off, m_on;
    longint t_ps;
    if (idle && ref_en !== 1'b1 && servo_en !== 1'b1 && core_en !== 1'b1) begin
      x_lg = (low_gain === 1'b1) ? 1.0 : 0.0;
      @(ref_en or servo_en or core_en);
      t_ps = longint'($realtime * 1000.0);
      // never zero: 1 to 100 ps
      /* verilator lint_off ZERODLY */
      #((DT_PS - t_ps % DT_PS) * 1e-3);
      /* verilator lint_on ZERODLY */
    end else #(DT);
    idle = ref_en !== 1'b1 && servo_en !== 1'b1 && core_en !== 1'b1;
    ratio = (low_power === 1'b1) ? ratio_lp : 1.0;
    i_target = (low_power === 1'b1) ? i_lp : i0;
    lg = (low_gain === 1'b1) ? 1.0 : 0.0;

    // reference: IREF after its start delay
    iref = (ref_en === 1'b1 && $realtime - t_ref_start >= t_ref) ? iref0 : 0.0;

    if (servo_en !== 1'b1) begin
      v_ib = 0.0;
      v_nx = 0.0;
      v_rt = vdda;
      v_int = 0.0;
      v_g = 0.0;
      servo_on = 1'b0;
    end else begin
      // the op-amp's second stage, its inner nodes at VSS in sleep, lifts VG before the bias is up
      if (!servo_on) begin
        v_int = v_g_wake;
        v_g = v_g_wake;
        servo_on = 1'b1;
      end

      // bias diodes charged by IREF
      s_ib = share(v_ib, v_ib0, vov_ib);
      s_nx = share(v_nx, v_nx0, vov_nx);
      v_ib = v_ib + DT * 1e-3 * (iref - iref0 * s_ib) / node_c(v_ib, v_ib0, vov_ib, c_ib, c_ib_off);
      v_nx = v_nx + DT * 1e-3 * (iref - iref0 * s_nx) / node_c(v_nx, v_nx0, vov_nx, c_nx, c_nx_off);

      // replica: T - VRT through RT, T no higher than VDDA
      q = share(v_g, v_g0, vov_rep);
      e = err_off * (ratio * iref / iref0 - q);
      if (e > vdda - v_rt) e = vdda - v_rt;
      i_rt = e / r_t;

      // VRT: MP0b from VDDA and RT from T, against 8 IREF in MNy
      s_rt = share(vdda - v_rt, vdda - v_rt0, vov_rt);
      v_rt = v_rt + DT * 1e-3 * (8.0 * iref0 * (s_rt - s_nx) + i_rt) / c_rt;

      // op-amp: an integrator at its GBW, slew-limited, both scaled by its tail current
      rate = clamp(w_u * s_ib * e, -1e-3 * slew * s_ib, 1e-3 * slew * s_ib);
      v_int = clamp(v_int + DT * rate, 0.0, vdda);
      v_g = v_int + (v_g - v_int) * a_2;
    end

    // centre tap through Riso, held at VSS while the core is off
    if (core_en !== 1'b1) v_ct = 0.0;
    else v_ct = v_g + (v_ct - v_g) * a_ct;

    // LOW_GAIN switch, a first-order lag
    x_lg = lg + (x_lg - lg) * a_lg;

    // LNA
    i_lna_ma = (core_en === 1'b1) ? i0 * share(v_ct, v_ct0, vov_lna) : 0.0;
    settled = (i_lna_ma >= (1.0 - BAND) * i_target) && (i_lna_ma <= (1.0 + BAND) * i_target)
              && (x_lg - lg <= BAND) && (lg - x_lg <= BAND);
    m_off = {1'b0, low_power === 1'b1};
    m_on = {1'b1, low_power === 1'b1};

    // RF figures, skipped while the current moves by less than 1 ppm of its target and the
    // switch and mode stand still: the logarithms are most of the step's cost in a long bench
    if (i_lna_ma - i_rf > 1e-6 * i_target || i_rf - i_lna_ma > 1e-6 * i_target || x_lg != x_rf
        || m_off != m_rf) begin
      i_rf = i_lna_ma;
      x_rf = x_lg;
      m_rf = m_off;
      iip3_dbm = ((low_power === 1'b1) ? iip3_lp : iip3_normal) + x_lg * iip3_lg_step;
      if (i_lna_ma > 1e-6 * i0) begin
        // the switch blends the two gain modes; gm follows the square root of the current
        gain_db = (1.0 - x_lg) * gain_mode[m_off] + x_lg * gain_mode[m_on] + 10.0 * $log10(i_lna_ma / i_target);
        nf_db = (1.0 - x_lg) * nf_mode[m_off] + x_lg * nf_mode[m_on];
        nf_db = 10.0 * $log10(1.0 + ($pow(10.0, nf_db / 10.0) - 1.0) * $sqrt(i_target / i_lna_ma));
      end else begin
        gain_db = -100.0;
        nf_db = 100.0;
      end
    end
  end

endmodule
