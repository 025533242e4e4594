`timescale 1ns/1ps
// ----------------------------------------------------------------------------
// zarect_model.sv    real-number model of the front end
// ----------------------------------------------------------------------------

package zarect_model_pkg;

  // --------------------------------------------------------------- constants
  localparam real BOLTZMANN      = 1.380649e-23;
  localparam real CHARGE         = 1.602176634e-19;
  localparam real PI             = 3.14159265358979;
  localparam real FREQUENCY      = 915.0e6;
  localparam real OMEGA          = 2.0 * PI * FREQUENCY;
  localparam real SOURCE_OHM     = 50.0;
  localparam real RELEASE_V      = 0.90;
  localparam real FALL_MARGIN_MV = 20.0;
  localparam int  CODES          = 32;
  localparam int  BITS           = 5;
  localparam int  MAX_DIODES     = 16;

  // --------------------------------------------------------------- parameters
  real temp_c;
  real saturation;
  real ideality;
  real shunt;
  int  stages;
  int  diodes;
  real diode_is    [0:MAX_DIODES-1];
  real diode_n     [0:MAX_DIODES-1];
  real diode_rsh   [0:MAX_DIODES-1];
  real diode_drive [0:MAX_DIODES-1];

  // last chain solution
  real chain_va;
  real chain_vstore;
  real chain_temp;
  real chain_i;
  real chain_g;
  real coil_nh;
  real coil_q;
  real coil_factor;
  real cpad_ff;
  real cin_ff;
  real pav_dbm;
  real vstore_v;
  real offset_mv;
  real trim_step_mv;
  real store_pf;
  real draw_na;
  real logic_na;
  real hyst_mv;
  real sense_scale;
  real bleed_kohm;
  real switch_vth_v;
  real switch_n;
  real bank_c_ff [0:CODES-1];
  real bank_q    [0:CODES-1];

  // --------------------------------------------------------------- parameter file
  // One "name value" pair a line, with # starting a comment. Every name below
  // must be given exactly once, and no other name is accepted, so that a
  // file written for another revision of the model cannot run on defaults.
  //
  //   temp_c         corner temperature, C
  //   stages         Dickson stages
  //   is_K, n_K      diode K of 2 x stages from vss, clamp 1 first: A and
  //                  ideality, each at its own source level
  //   rsh_K          its shunt, ohm
  //   drive_K        its drive over the amplitude on rf
  //   coil_nh        coil at nominal, with coil_q its Q at 915 MHz
  //   coil_factor    coil drift (0.9, 1.0, 1.1)
  //   cpad_ff        pad, bond and board terminal on rf
  //   cin_ff         rectifier input capacitance
  //   pav_dbm        available power of the 50 ohm source
  //   vstore_v       storage level held by the load
  //   offset_mv      compare offset referred to the live input
  //   trim_step_mv   compare trim step per code
  //   store_pf       storage capacitance charged from zero
  //   draw_na        UVLO and bias draw from vstore
  //   logic_na       logic's mean supply current between release and freeze
  //   hyst_mv        UVLO hysteresis, the falling threshold below RELEASE_V
  //   sense_scale    replica diodes' width over the rectifier diode's
  //   bleed_kohm     replica bleed with its switch
  //   switch_vth_v   bank switch threshold, with switch_n its slope factor
  //   bank_c_ff_K    bank, replica and wiring capacitance at code K
  //   bank_q_K       Q of that capacitance at code K
  localparam int MAX_ENTRIES = 256;

  string entry_name  [0:MAX_ENTRIES-1];
  real   entry_value [0:MAX_ENTRIES-1];
  bit    entry_used  [0:MAX_ENTRIES-1];
  int    entries;
  string params_path;

  function automatic string strip_comment(input string line);
    for (int k = 0; k < line.len(); k++)
      if (line[k] == "#" || line[k] == 8'd10 || line[k] == 8'd13) begin
        if (k == 0) return "";
        return line.substr(0, k - 1);
      end
    return line;
  endfunction

  function automatic real value_of(input string name);
    for (int k = 0; k < entries; k++)
      if (entry_name[k] == name) begin
        entry_used[k] = 1'b1;
        return entry_value[k];
      end
    $fatal(1, "zarect_model: %s gives no value for %s", params_path, name);
    return 0.0;
  endfunction

  function automatic real positive(input string name);
    real value = value_of(name);
    if (!(value > 0.0))
      $fatal(1, "zarect_model: %s must be positive in %s, not %g", name, params_path, value);
    return value;
  endfunction

  task automatic read_params(input string path);
    int    file;
    int    number;
    int    fields;
    string line;
    string name;
    string rest;
    real   value;

    params_path = path;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "zarect_model: cannot open the parameter file %s", path);

    entries = 0;
    number  = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      line   = strip_comment(line);
      fields = $sscanf(line, "%s %f %s", name, value, rest);
      if (fields <= 0) continue;
      if (fields != 2)
        $fatal(1, "zarect_model: line %0d of %s is not a name and a number: %s", number, path, line);
      for (int k = 0; k < entries; k++)
        if (entry_name[k] == name)
          $fatal(1, "zarect_model: %s is given twice in %s (line %0d)", name, path, number);
      if (entries == MAX_ENTRIES) $fatal(1, "zarect_model: %s has too many lines", path);
      entry_name[entries]  = name;
      entry_value[entries] = value;
      entry_used[entries]  = 1'b0;
      entries++;
    end
    $fclose(file);

    temp_c       = value_of("temp_c");
    stages       = $rtoi(positive("stages"));
    coil_nh      = positive("coil_nh");
    coil_q       = positive("coil_q");
    coil_factor  = positive("coil_factor");
    cpad_ff      = value_of("cpad_ff");
    cin_ff       = value_of("cin_ff");
    pav_dbm      = value_of("pav_dbm");
    vstore_v     = positive("vstore_v");
    offset_mv    = value_of("offset_mv");
    trim_step_mv = positive("trim_step_mv");
    store_pf     = positive("store_pf");
    draw_na      = value_of("draw_na");
    logic_na     = value_of("logic_na");
    hyst_mv      = value_of("hyst_mv");
    sense_scale  = positive("sense_scale");
    bleed_kohm   = positive("bleed_kohm");
    switch_vth_v = value_of("switch_vth_v");
    switch_n     = positive("switch_n");
    for (int code = 0; code < CODES; code++) begin
      bank_c_ff[code] = positive($sformatf("bank_c_ff_%0d", code));
      bank_q[code]    = positive($sformatf("bank_q_%0d", code));
    end

    if (temp_c <= -273.15) $fatal(1, "zarect_model: temp_c %g is below absolute zero", temp_c);
    if (!(hyst_mv > FALL_MARGIN_MV))
      $fatal(1, "zarect_model: hyst_mv must be above the %.0f mV margin that cal_store_pf keeps over the falling threshold in %s, not %g",
             FALL_MARGIN_MV, path, hyst_mv);
    if (stages != value_of("stages"))
      $fatal(1, "zarect_model: stages must be a whole number in %s", path);
    if (2 * stages > MAX_DIODES)
      $fatal(1, "zarect_model: %0d stages are more than the model holds (%s)", stages, path);
    diodes = 2 * stages;
    for (int k = 0; k < diodes; k++) begin
      diode_is[k]    = positive($sformatf("is_%0d", k + 1));
      diode_n[k]     = positive($sformatf("n_%0d", k + 1));
      diode_rsh[k]   = positive($sformatf("rsh_%0d", k + 1));
      diode_drive[k] = positive($sformatf("drive_%0d", k + 1));
      if (diode_drive[k] > 1.0)
        $fatal(1, "zarect_model: drive_%0d is %g, above the amplitude on rf (%s)", k + 1,
               diode_drive[k], path);
    end
    saturation = diode_is[0];
    ideality   = diode_n[0];
    shunt      = diode_rsh[0];
    chain_va   = -1.0;
    for (int k = 0; k < entries; k++)
      if (!entry_used[k]) $fatal(1, "zarect_model: %s is not a parameter of the model (%s)", entry_name[k], path);
    for (int k = 0; k < BITS; k++)
      if (arm_capacitance(k) <= 0.0 || arm_conductance_on(k) <= 0.0)
        $fatal(1, "zarect_model: arm %0d of the bank adds no capacitance or no loss in %s", k, path);
  endtask

  // --------------------------------------------------------------- Bessel functions
  // The polynomials of the Handbook of Mathematical Functions (Abramowitz and
  // Stegun, 9.8.1 to 9.8.4), within 3e-7 of I0 and I1 relative, in place of
  // the series that fit.tcl sums. The series costs about half of the model's
  // run time in Icarus at the rectifier's arguments of 10 to 20. Both orders
  // are kept for the last argument, because every caller asks for the two at
  // the same point.
  real bessel_x = -1.0;
  real bessel_value [0:1];

  function automatic real bessel(input int order, input real x);
    real t;
    real scale;
    if (x == bessel_x) return bessel_value[order];

    if (x < 3.75) begin
      t = (x / 3.75) * (x / 3.75);
      bessel_value[0] = 1.0 + t * (3.5156229 + t * (3.0899424 + t * (1.2067492
                        + t * (0.2659732 + t * (0.0360768 + t * 0.0045813)))));
      bessel_value[1] = x * (0.5 + t * (0.87890594 + t * (0.51498869 + t * (0.15084934
                        + t * (0.02658733 + t * (0.00301532 + t * 0.00032411))))));
    end else begin
      t     = 3.75 / x;
      scale = $exp(x) / $sqrt(x);
      bessel_value[0] = scale * (0.39894228 + t * (0.01328592 + t * (0.00225319
                        + t * (-0.00157565 + t * (0.00916281 + t * (-0.02057706
                        + t * (0.02635537 + t * (-0.01647633 + t * 0.00392377))))))));
      bessel_value[1] = scale * (0.39894228 + t * (-0.03988024 + t * (-0.00362018
                        + t * (0.00163801 + t * (-0.01031555 + t * (0.02282967
                        + t * (-0.02895312 + t * (0.01787654 - t * 0.00420059))))))));
    end
    bessel_x = x;
    return bessel_value[order];
  endfunction

  function automatic real thermal_voltage();
    return BOLTZMANN * (temp_c + 273.15) / CHARGE;
  endfunction

  // --------------------------------------------------------------- diode stage
  // One diode driven by VA cos(wt) against its own rectified voltage Vd.
  function automatic real stage_current(input real is_a, input real rsh_ohm,
                                        input real va, input real vd);
    real nvt = ideality * thermal_voltage();
    return is_a * ($exp(-vd / nvt) * bessel(0, va / nvt) - 1.0) - vd / rsh_ohm;
  endfunction

  function automatic real stage_fundamental(input real is_a, input real rsh_ohm,
                                            input real va, input real vd);
    real nvt = ideality * thermal_voltage();
    return 2.0 * is_a * $exp(-vd / nvt) * bessel(1, va / nvt) + va / rsh_ohm;
  endfunction

  // Vd where the mean current equals a load of load_s times Vd, by bisection
  // between zero and the shunt-free level NVT ln I0. load_s = 0 is the stage
  // with no load.
  function automatic real stage_voltage(input real is_a, input real rsh_ohm,
                                        input real va, input real load_s);
    real nvt  = ideality * thermal_voltage();
    real low  = 0.0;
    real high = nvt * $ln(bessel(0, va / nvt));
    real vd;
    for (int step = 0; step < 40; step++) begin
      vd = 0.5 * (low + high);
      if (stage_current(is_a, rsh_ohm, va, vd) - load_s * vd > 0.0) low = vd;
      else                                                         high = vd;
    end
    return 0.5 * (low + high);
  endfunction

  function automatic real stage_resistance(input real is_a, input real rsh_ohm,
                                           input real va, input real vd);
    return va / stage_fundamental(is_a, rsh_ohm, va, vd);
  endfunction

  // --------------------------------------------------------------- rectifier
  // 2N diodes in series for DC, each carrying the load current I with its own
  // Is, N, Rsh and drive, and all 2N in parallel at RF through their drives.
  // Diode k's drop solves Is (exp(-Vd/NVT) I0(VA/NVT) - 1) - Vd/Rsh = I, and
  // I makes the drops add to vstore. Both sides fall and are convex, so
  // Newton's method closes on each from below after its first step. The last
  // solution is kept, because the match's search asks for the current and
  // the conductance at the same point.
  function automatic real diode_drop(input int k, input real forward_i0, input real nvt,
                                     input real current);
    real vd;
    real forward;
    real next;
    if (current + diode_is[k] > 0.0)
      vd = nvt * $ln(diode_is[k] * forward_i0 / (current + diode_is[k]));
    else
      vd = nvt * $ln(forward_i0);
    for (int step = 0; step < 100; step++) begin
      forward = diode_is[k] * $exp(-vd / nvt) * forward_i0;
      next    = vd + (forward - diode_is[k] - vd / diode_rsh[k] - current)
                     / (forward / nvt + 1.0 / diode_rsh[k]);
      if ((next - vd) * (next - vd) <= 1.0e-26 + 1.0e-24 * vd * vd) return next;
      vd = next;
    end
    $fatal(1, "zarect_model: the drop of diode %0d did not settle at %g A", k + 1, current);
    return vd;
  endfunction

  function automatic real chain_solve(input real va, input real vstore);
    real nvt  [0:MAX_DIODES-1];
    real i0   [0:MAX_DIODES-1];
    real i1   [0:MAX_DIODES-1];
    real vd   [0:MAX_DIODES-1];
    real current;
    real total;
    real slope;
    real sum_nvt;
    real forward;
    bit  settled;

    if (va == chain_va && vstore == chain_vstore && temp_c == chain_temp) return chain_i;

    // start from the chain with neither shunt nor reverse term
    sum_nvt = 0.0;
    total   = -vstore;
    for (int k = 0; k < diodes; k++) begin
      nvt[k]  = diode_n[k] * thermal_voltage();
      i0[k]   = bessel(0, diode_drive[k] * va / nvt[k]);
      i1[k]   = bessel(1, diode_drive[k] * va / nvt[k]);
      sum_nvt = sum_nvt + nvt[k];
      total   = total + nvt[k] * $ln(diode_is[k] * i0[k]);
    end
    current = $exp(total / sum_nvt);

    // settled once the drops miss vstore by under 0.1 nV
    settled = 1'b0;
    for (int step = 0; step < 200 && !settled; step++) begin
      total = -vstore;
      slope = 0.0;
      for (int k = 0; k < diodes; k++) begin
        vd[k]   = diode_drop(k, i0[k], nvt[k], current);
        forward = diode_is[k] * $exp(-vd[k] / nvt[k]) * i0[k];
        total   = total + vd[k];
        slope   = slope - 1.0 / (forward / nvt[k] + 1.0 / diode_rsh[k]);
      end
      settled = total * total <= 1.0e-20;
      if (!settled) current = current - total / slope;
    end
    if (!settled) $fatal(1, "zarect_model: the chain current did not settle at VA %g V", va);

    chain_g = 0.0;
    for (int k = 0; k < diodes; k++) begin
      forward = diode_is[k] * $exp(-vd[k] / nvt[k]);
      if (va > 0.0)
        forward = 2.0 * forward * i1[k] / (diode_drive[k] * va);
      else
        forward = forward / nvt[k];
      chain_g = chain_g + diode_drive[k] * diode_drive[k] * (forward + 1.0 / diode_rsh[k]);
    end
    chain_va     = va;
    chain_vstore = vstore;
    chain_temp   = temp_c;
    chain_i      = current;
    return current;
  endfunction

  function automatic real chain_current(input real va, input real vstore);
    return chain_solve(va, vstore);
  endfunction

  function automatic real chain_conductance(input real va, input real vstore);
    real current = chain_solve(va, vstore);
    return chain_g;
  endfunction

  // --------------------------------------------------------------- replica
  // One doubler stage, its two diodes each holding vsense / 2 and carrying
  // the bleed current vsense / Rbleed. The two diodes differ in width, so
  // both are taken at the geometric mean of the two, which gives the same
  // level while the bleed current is well above Is. Its clamp's source is
  // at the bulk, so the diode is the rectifier's first, scaled.
  function automatic real sense_level(input real va);
    return 2.0 * stage_voltage(sense_scale * saturation, shunt / sense_scale, va,
                               2.0 / (bleed_kohm * 1.0e3));
  endfunction

  function automatic real sense_conductance(input real va);
    return 2.0 / stage_resistance(sense_scale * saturation, shunt / sense_scale, va,
                                  sense_level(va) / 2.0);
  endfunction

  // --------------------------------------------------------------- bank
  // The table holds the bank at full gate drive. Below it each on arm is its
  // added capacitance in series with a switch whose channel conductance
  // follows the gate drive from vstore (EKV interpolation), with the on
  // resistance set by the arm's loss in the table. Below about 0.4 V every
  // arm is therefore off whatever the code, and near its threshold the arm
  // is lossy.
  function automatic real arm_capacitance(input int bit_index);
    return (bank_c_ff[1 << bit_index] - bank_c_ff[0]) * 1.0e-15;
  endfunction

  function automatic real table_conductance(input int code);
    return OMEGA * bank_c_ff[code] * 1.0e-15 / bank_q[code];
  endfunction

  function automatic real arm_conductance_on(input int bit_index);
    return table_conductance(1 << bit_index) - table_conductance(0);
  endfunction

  function automatic real gate_drive(input real vgate);
    real slope = 2.0 * switch_n * thermal_voltage();
    real drive = $ln(1.0 + $exp((vgate    - switch_vth_v) / slope));
    real full  = $ln(1.0 + $exp((vstore_v - switch_vth_v) / slope));
    return (drive * drive) / (full * full);
  endfunction

  // omega C R of the arm's series switch at this gate drive
  function automatic real arm_loss(input int bit_index, input real drive);
    real q_on = OMEGA * arm_capacitance(bit_index) / arm_conductance_on(bit_index);
    return 1.0 / (q_on * drive);
  endfunction

  function automatic real arm_g(input int bit_index, input real drive);
    real r = arm_loss(bit_index, drive);
    return OMEGA * arm_capacitance(bit_index) * r / (1.0 + r * r);
  endfunction

  function automatic real arm_b(input int bit_index, input real drive);
    real r = arm_loss(bit_index, drive);
    return OMEGA * arm_capacitance(bit_index) / (1.0 + r * r);
  endfunction

  function automatic real bank_conductance(input int code, input real vgate);
    real drive = gate_drive(vgate);
    real g     = table_conductance(code);
    for (int k = 0; k < BITS; k++)
      if (code[k]) g = g - arm_g(k, 1.0) + arm_g(k, drive);
    return g;
  endfunction

  function automatic real bank_susceptance(input int code, input real vgate);
    real drive = gate_drive(vgate);
    real b     = OMEGA * bank_c_ff[code] * 1.0e-15;
    for (int k = 0; k < BITS; k++)
      if (code[k]) b = b - arm_b(k, 1.0) + arm_b(k, drive);
    return b;
  endfunction

  // --------------------------------------------------------------- L-match
  real last_amplitude = -1.0;

  // Source, series coil with its loss, and the shunt admittance Y at rf:
  // VA = Vs / |1 + Zseries Y|. Y grows with VA through the diodes, so the
  // mismatch below rises monotonically, and false position with the Illinois
  // step finds VA inside its bracket in about a quarter of a bisection's
  // steps.
  function automatic real source_amplitude();
    return $sqrt(8.0 * SOURCE_OHM * 1.0e-3 * $pow(10.0, pav_dbm / 10.0));
  endfunction

  function automatic real amplitude_mismatch(input real g_fixed, input real b_fixed,
                                             input real vstore, input bit sense_on, input real va);
    real reactance = OMEGA * coil_nh * 1.0e-9 * coil_factor;
    real series_r  = SOURCE_OHM + reactance / coil_q;
    real g         = g_fixed + chain_conductance(va, vstore);
    real real_part;
    real imag_part;
    if (sense_on) g = g + sense_conductance(va);
    real_part = 1.0 + series_r * g - reactance * b_fixed;
    imag_part = series_r * b_fixed + reactance * g;
    return va * $sqrt(real_part * real_part + imag_part * imag_part) - source_amplitude();
  endfunction

  function automatic real rf_amplitude(input int code, input real vstore, input real vgate,
                                       input bit sense_on);
    real g_fixed = bank_conductance(code, vgate);
    real b_fixed = bank_susceptance(code, vgate) + OMEGA * (cpad_ff + cin_ff) * 1.0e-15;
    real low      = 0.0;
    real high     = (last_amplitude > 0.0) ? 1.02 * last_amplitude : 0.05;
    real low_off  = -source_amplitude();
    real high_off = amplitude_mismatch(g_fixed, b_fixed, vstore, sense_on, high);
    real va;
    real offset;
    int  side     = 0;

    // bracket, from the last amplitude when there is one
    if (high_off >= 0.0 && last_amplitude > 0.0) begin
      va     = 0.98 * last_amplitude;
      offset = amplitude_mismatch(g_fixed, b_fixed, vstore, sense_on, va);
      if (offset < 0.0) begin
        low     = va;
        low_off = offset;
      end else begin
        high     = va;
        high_off = offset;
      end
    end
    while (high_off < 0.0 && high < 8.0) begin
      low      = high;
      low_off  = high_off;
      high     = 2.0 * high;
      high_off = amplitude_mismatch(g_fixed, b_fixed, vstore, sense_on, high);
    end
    for (int step = 0; step < 100 && high - low > 1.0e-10; step++) begin
      va     = (low * high_off - high * low_off) / (high_off - low_off);
      offset = amplitude_mismatch(g_fixed, b_fixed, vstore, sense_on, va);
      if (offset < 0.0) begin
        low     = va;
        low_off = offset;
        if (side < 0) high_off = high_off / 2.0;
        side = -1;
      end else begin
        high     = va;
        high_off = offset;
        if (side > 0) low_off = low_off / 2.0;
        side = 1;
      end
    end
    last_amplitude = 0.5 * (low + high);
    return last_amplitude;
  endfunction

  // --------------------------------------------------------------- figures per code
  // With vstore held at its level by the load. The replica loads rf while the
  // climb runs and is off once the code is frozen.
  function automatic real search_amplitude(input int code);
    return rf_amplitude(code, vstore_v, vstore_v, 1'b1);
  endfunction

  function automatic real frozen_amplitude(input int code);
    return rf_amplitude(code, vstore_v, vstore_v, 1'b0);
  endfunction

  function automatic real sense_mv(input int code);
    return 1.0e3 * sense_level(search_amplitude(code));
  endfunction

  // delivered into vstore, net of the UVLO and bias draw
  function automatic real delivered_ua(input int code);
    return 1.0e6 * chain_current(frozen_amplitude(code), vstore_v) - 1.0e-3 * draw_na;
  endfunction

  // --------------------------------------------------------------- charging step
  // Net current into vstore at level v with the logic in reset: the start
  // code at vstore's own level and the replica off. The draw is taken as
  // constant, which is the pessimistic reading at low vstore.
  function automatic real charge_current_na(input int start_code, input real v);
    real va = rf_amplitude(start_code, v, v, 1'b0);
    return 1.0e9 * chain_current(va, v) - draw_na;
  endfunction

  // Net current into vstore at level v between release and freeze: the
  // search's code at vstore's own level with the replica on, and the logic
  // clocked.
  function automatic real search_current_na(input int code, input real v);
    real va = rf_amplitude(code, v, v, 1'b1);
    return 1.0e9 * chain_current(va, v) - draw_na - logic_na;
  endfunction

endpackage

// ------------------------------------------------------------------ compare path

module zarect_compare_model (
  input  logic [4:0] code,
  input  logic [4:0] trim,
  input  logic       track,
  input  logic       strobe,
  output logic       better
);

  real level_mv [0:31];
  real held_mv      = 0.0;
  real offset_mv    = 0.0;
  real trim_step_mv = 0.5;
  bit  forced       = 1'b0;
  real forced_mv    = 0.0;

  // Trim code c takes (2c - 31) half steps off the offset, which is referred
  // to the live input. After the search and its one-code skew this is the
  // residual error of every trial.
  function automatic real error_mv(input logic [4:0] trim_code);
    return offset_mv - (2.0 * trim_code - 31.0) * trim_step_mv / 2.0;
  endfunction

  initial better = 1'b0;

  always @(posedge track) begin
    #30 held_mv = level_mv[code];
  end

  always @(posedge strobe) begin
    #20 better = level_mv[code] - held_mv + (forced ? forced_mv : error_mv(trim)) > 0.0;
  end

endmodule

// ------------------------------------------------------------------ model top

module zarect_model;
  import zarect_model_pkg::*;

  localparam logic [4:0] START_CODE   = 5'd12;
  localparam real        PERIOD       = 100.0;
  localparam real        FREEZE_LIMIT = 40000.0;
  localparam real        CHARGE_STEP  = 0.005;
  localparam real        STORE_STEP   = 10.0;
  localparam real        FORCED_MV    = 2.5;

  logic [4:0] code;
  logic [4:0] trim;
  logic       sense_en;
  logic       track;
  logic       strobe;
  logic       run;
  logic       better;

  // --------------------------------------------------------------- clock and gate
  logic clk   = 1'b0;
  logic rst_n = 1'bx;
  logic clk_g;

  always #(PERIOD / 2) clk = ~clk;

  assign #1 clk_g = ~(clk & run);

  // --------------------------------------------------------------- logic and compare
  zarect_search #(.START_CODE(START_CODE)) search (
    .clk_g    (clk_g),
    .rst_n    (rst_n),
    .better   (better),
    .code     (code),
    .trim     (trim),
    .trim_n   (),
    .sense_en (sense_en),
    .track    (track),
    .strobe   (strobe),
    .run      (run)
  );

  zarect_compare_model compare (
    .code   (code),
    .trim   (trim),
    .track  (track),
    .strobe (strobe),
    .better (better)
  );

  int strobes = 0;

  always @(posedge strobe) strobes++;

  // --------------------------------------------------------------- forced error
  // The search leaves the start code only once the trim is set, so the
  // forced error takes over from the trimmed one at the first code change.
  bit  force_error = 1'b0;

  always @(code)
    if (force_error && rst_n === 1'b1 && code != START_CODE) compare.forced = 1'b1;

  task automatic climb(output int frozen_code, output real cal_us);
    real release_time;
    real freeze_time = -1.0;
    rst_n          = 1'b0;
    compare.forced = 1'b0;
    repeat (3) @(posedge clk);
    #20 rst_n = 1'b1;
    release_time = $realtime;
    fork
      begin
        @(negedge run);
        freeze_time = $realtime;
      end
      #(FREEZE_LIMIT);
    join_any
    disable fork;
    if (freeze_time < 0.0)
      $fatal(1, "zarect_model: the climb did not freeze within %.0f us", FREEZE_LIMIT / 1000.0);
    #1 frozen_code = code;
    cal_us = (freeze_time - release_time) / 1000.0;
  endtask

  // --------------------------------------------------------------- storage node
  // vstore on store_pf from RELEASE_V at the release, each step taken at the
  // code and level of its start and the last one ending at the freeze. The
  // level is a figure of the trajectory and is not fed back, so the climb
  // still decides on the sense levels at vstore_v.
  bit  store_traced = 1'b0;
  real store_v;
  real store_min_v;

  task automatic trace_store();
    real net_na;
    real step_start;
    store_v     = RELEASE_V;
    store_min_v = RELEASE_V;
    while (run === 1'b1) begin
      net_na     = search_current_na(code, store_v);
      step_start = $realtime;
      fork
        #(STORE_STEP);
        @(negedge run);
      join_any
      disable fork;

      // nA ns over pF is uV
      store_v = store_v + 1.0e-6 * net_na * ($realtime - step_start) / store_pf;
      if (store_v < store_min_v) store_min_v = store_v;
    end
  endtask

  always @(posedge rst_n) if (store_traced) trace_store();

  // --------------------------------------------------------------- run
  initial begin
    string path;
    real   va_frozen   [0:31];
    real   vsense_code [0:31];
    real   iout_code   [0:31];
    int    best_code;
    int    frozen_code;
    real   cal_us;
    int    trials;
    int    forced_code [0:1];
    real   forced_us;
    real   v;
    real   net_na;
    real   time_us;
    real   min_na;
    real   min_v;
    real   stall_v;
    real   fall_v;
    real   droop_mv;
    real   margin_mv;
    real   sized_pf;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "zarect_model: no parameter file, run with +params=FILE");
    read_params(path);
    time_us     = 0.0;
    stall_v     = -1.0;

    // the chain alone at a given amplitude on rf, for its tests
    if ($value$plusargs("chain=%f", v)) begin
      $display("chain_ua = %.9g", 1.0e6 * chain_current(v, vstore_v));
      $display("chain_us = %.9g", 1.0e6 * chain_conductance(v, vstore_v));
      $finish(0);
    end

    // A fit round at a known code reads that code's amplitude alone.
    if ($value$plusargs("code=%d", frozen_code)) begin
      if (frozen_code < 0 || frozen_code >= CODES)
        $fatal(1, "zarect_model: +code=%0d is not a code of the bank", frozen_code);
      $display("code = %0d", frozen_code);
      $display("va_mv = %.3f", 1.0e3 * frozen_amplitude(frozen_code));
      $display("iout_ua = %.4f", delivered_ua(frozen_code));
      $finish(0);
    end

    // exhaustive sweep
    best_code = 0;
    for (int k = 0; k < 32; k++) begin
      va_frozen[k] = frozen_amplitude(k);
      iout_code[k] = delivered_ua(k);
      if (iout_code[k] > iout_code[best_code]) best_code = k;
    end

    // The fit's first round reads the best code and its amplitude.
    if ($test$plusargs("best")) begin
      $display("code = %0d", best_code);
      $display("va_mv = %.3f", 1.0e3 * va_frozen[best_code]);
      $display("iout_ua = %.4f", iout_code[best_code]);
      $finish(0);
    end

    for (int k = 0; k < 32; k++) begin
      vsense_code[k]      = sense_mv(k);
      compare.level_mv[k] = vsense_code[k];
    end
    compare.offset_mv    = offset_mv;
    compare.trim_step_mv = trim_step_mv;

    $display("sweep, vstore held at %.2f V, coil %.2f of %.1f nH, %.1f dBm:", vstore_v,
             coil_factor, coil_nh, pav_dbm);
    for (int k = 0; k < 32; k++)
      $display("  code %2d  va %6.1f mV  vsense %6.2f mV  iout %7.3f uA", k,
               1.0e3 * va_frozen[k], vsense_code[k], iout_code[k]);

    // climb, with the storage node traced
    store_traced = 1'b1;
    climb(frozen_code, cal_us);
    store_traced = 1'b0;
    trials = strobes - 5;

    // climbs with the compare error forced after the trim
    force_error = 1'b1;
    for (int side = 0; side < 2; side++) begin
      compare.forced_mv = (side == 0) ? FORCED_MV : -FORCED_MV;
      climb(forced_code[side], forced_us);
    end
    force_error = 1'b0;

    // charging step from zero
    min_na = charge_current_na(START_CODE, 0.0);
    min_v  = 0.0;
    for (v = 0.0; v < RELEASE_V - 1.0e-9; v = v + CHARGE_STEP) begin
      net_na = charge_current_na(START_CODE, v + CHARGE_STEP / 2.0);
      if (net_na < min_na) begin
        min_na = net_na;
        min_v  = v + CHARGE_STEP / 2.0;
      end
      if (stall_v < 0.0) begin
        if (net_na <= 0.0) stall_v = v + CHARGE_STEP / 2.0;
        else time_us = time_us + 1.0e6 * store_pf * 1.0e-12 * CHARGE_STEP / (net_na * 1.0e-9);
      end
    end

    // storage node over the climb
    fall_v    = RELEASE_V - 1.0e-3 * hyst_mv;
    droop_mv  = 1.0e3 * (RELEASE_V - store_min_v);
    margin_mv = 1.0e3 * (store_min_v - fall_v);
    // The droop goes as 1 / store_pf while the net current barely depends on the level.
    sized_pf  = store_pf * droop_mv / (hyst_mv - FALL_MARGIN_MV);

    // figures
    $display("code = %0d", frozen_code);
    $display("trim = %0d", trim);
    $display("trials = %0d", trials);
    $display("cal_us = %.2f", cal_us);
    $display("va_mv = %.1f", 1.0e3 * va_frozen[frozen_code]);
    $display("vsense_mv = %.2f", vsense_code[frozen_code]);
    $display("iout_ua = %.3f", iout_code[frozen_code]);
    $display("best_code = %0d", best_code);
    $display("iout_best_ua = %.3f", iout_code[best_code]);
    $display("code_pct = %.1f", 100.0 * iout_code[frozen_code] / iout_code[best_code]);
    $display("forced_mv = %.2f", FORCED_MV);
    $display("forced_plus_code = %0d", forced_code[0]);
    $display("forced_plus_pct = %.1f", 100.0 * iout_code[forced_code[0]] / iout_code[best_code]);
    $display("forced_minus_code = %0d", forced_code[1]);
    $display("forced_minus_pct = %.1f", 100.0 * iout_code[forced_code[1]] / iout_code[best_code]);
    $display("forced_loss_pct = %.1f", 100.0 - 100.0 *
             ((iout_code[forced_code[0]] < iout_code[forced_code[1]]) ? iout_code[forced_code[0]]
                                                                     : iout_code[forced_code[1]])
             / iout_code[best_code]);
    $display("charge_min_na = %.2f", min_na);
    $display("charge_min_v = %.3f", min_v);
    if (stall_v < 0.0) begin
      $display("release_us = %.2f", time_us);
    end else begin
      $display("stall_v = %.3f", stall_v);
      $display("vstore stalls at %.3f V from zero, where the net current is not positive, so release is never reached",
               stall_v);
    end
    $display("cal_min_v = %.4f", store_min_v);
    $display("cal_droop_mv = %.2f", droop_mv);
    $display("cal_margin_mv = %.2f", margin_mv);
    $display("cal_store_pf = %.1f", sized_pf);
    $finish(0);
  end

endmodule
