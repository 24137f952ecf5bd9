// Real-number model of the reference as the trim logic sees it.

module vref_model (
  input  real        temp_c,     // die temperature
  input  real        vdd,        // V
  input  real        vtest,      // tester voltage at the comparator, V
  input  logic       por,        // core starting: shifters preset, READY low
  input  logic [5:0] set,        // level shifters 1 to 6
  input  logic [5:0] clr,
  input  logic       clk_set,    // level shifter 7, comparator clock
  input  logic       clk_clr,
  input  logic       en_set,     // level shifter 8, comparator enable
  input  logic       en_clr,
  input  logic       cal_set,    // level shifter 9, comparator inputs both on the tap
  input  logic       cal_clr,
  input  logic [6:0] ofs_set,    // level shifters 10 to 16, comparator offset trim
  input  logic [6:0] ofs_clr,
  output logic       ready,
  output logic       cmp,        // 1 when VTEST is above the selected tap
  output logic [5:0] tap,        // index held by the level shifters
  output real        vref
);

  localparam int  TAPS = 64;             // taps 0 to 62 and LTOP (63)
  localparam int  DIODE_UNITS = 24;       // M6 units against one M7
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;
  localparam real KELVIN = 273.15;

  // PARAMETERS
  // Fitted by the model bench from block simulations at one corner and read
  // from the file named by +vref_params=FILE.
  localparam int SCALARS = 20;
  string NAMES [SCALARS] = '{
    "t0_c", "vdd0", "vgs_v", "vgs_t1", "vgs_t2", "vgs_supply", "n0", "n_t1", "n_t2",
    "i_supply", "rsil_ohm", "rsil_t1", "rsil_t2", "rhigh_ohm", "rhigh_t1", "rhigh_t2",
    "r1_rsil_units", "r1_rhigh_units", "cmp_offset_v", "cmp_trim_lsb_v"};

  real t0_c;                      // temperature of the fit's origin
  real vdd0;                      // supply of the fit's origin
  real vgs_v, vgs_t1, vgs_t2;     // VGS(M8) and its temperature law (per K, per K2)
  real vgs_supply;                // dVGS(M8)/dVDD
  real n0, n_t1, n_t2;            // slope factor of the M6/M7 pair
  real i_supply;                  // relative change of the core current per volt
  real rsil_ohm, rsil_t1, rsil_t2;     // one R1 rsil unit
  real rhigh_ohm, rhigh_t1, rhigh_t2;  // one R1 rhigh unit
  real r1_rsil_units, r1_rhigh_units;
  real tap_ohm[TAPS];             // tap to LBOT, at t0_c
  real tap_t1[TAPS], tap_t2[TAPS];
  real cmp_offset_v;              // VTEST - VREF at which the comparator balances, trim code 64, CAL low
  real cmp_trim_lsb_v;            // fall of that balance point per trim code
  int  loaded;

  // PARAMETER FILE
  // Every scalar and every tap exactly once, or the run stops.
  initial begin
    string path, name, rest;
    int file, index, found;
    real value, t1, t2;
    real scalar [SCALARS];
    bit  scalar_seen [SCALARS];
    bit  tap_seen [TAPS];
    loaded = 0;
    foreach (scalar_seen[i]) scalar_seen[i] = 1'b0;
    foreach (tap_seen[i]) tap_seen[i] = 1'b0;
    if (!$value$plusargs("vref_params=%s", path)) $fatal(1, "vref_model: no +vref_params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "vref_model: cannot open %s", path);
    while ($fscanf(file, "%s", name) == 1) begin
      if (name.substr(0, 0) == "#") begin
        void'($fgets(rest, file));
      end else if (name == "tap") begin
        if ($fscanf(file, "%d %f %f %f", index, value, t1, t2) != 4 || index < 0 || index >= TAPS)
          $fatal(1, "vref_model: bad tap row in %s", path);
        if (tap_seen[index]) $fatal(1, "vref_model: tap %0d given twice", index);
        tap_ohm[index] = value;
        tap_t1[index] = t1;
        tap_t2[index] = t2;
        tap_seen[index] = 1'b1;
      end else begin
        found = -1;
        for (int i = 0; i < SCALARS; i++) if (name == NAMES[i]) found = i;
        if (found < 0) $fatal(1, "vref_model: unknown parameter %s", name);
        if (scalar_seen[found]) $fatal(1, "vref_model: %s given twice", name);
        if ($fscanf(file, "%f", value) != 1) $fatal(1, "vref_model: no value for %s", name);
        scalar[found] = value;
        scalar_seen[found] = 1'b1;
      end
    end
    $fclose(file);
    foreach (scalar_seen[i]) if (!scalar_seen[i]) $fatal(1, "vref_model: %s missing from %s", NAMES[i], path);
    foreach (tap_seen[i]) if (!tap_seen[i]) $fatal(1, "vref_model: tap %0d missing from %s", i, path);

    t0_c = scalar[0];
    vdd0 = scalar[1];
    vgs_v = scalar[2];
    vgs_t1 = scalar[3];
    vgs_t2 = scalar[4];
    vgs_supply = scalar[5];
    n0 = scalar[6];
    n_t1 = scalar[7];
    n_t2 = scalar[8];
    i_supply = scalar[9];
    rsil_ohm = scalar[10];
    rsil_t1 = scalar[11];
    rsil_t2 = scalar[12];
    rhigh_ohm = scalar[13];
    rhigh_t1 = scalar[14];
    rhigh_t2 = scalar[15];
    r1_rsil_units = scalar[16];
    r1_rhigh_units = scalar[17];
    cmp_offset_v = scalar[18];
    cmp_trim_lsb_v = scalar[19];
    if (!(cmp_trim_lsb_v > 0.0)) $fatal(1, "vref_model: cmp_trim_lsb_v must be positive in %s", path);
    loaded = 1;
  end

  // EQUATIONS
  // VREF = VGS(M8) + R2(tap) / R1 * n * VT * ln(24), each term with its own
  // temperature law; the supply moves VGS(M8) and the core current.
  function automatic real law(input real at_t0, input real t1, input real t2, input real dt);
    return at_t0 * (1.0 + t1 * dt + t2 * dt * dt);
  endfunction

  function automatic real vref_at(input int index, input real celsius, input real supply);
    real dt, vt, vgs, n, r1, r2, current;
    dt = celsius - t0_c;
    vt = BOLTZMANN * (celsius + KELVIN) / CHARGE;
    vgs = vgs_v + vgs_t1 * dt + vgs_t2 * dt * dt + vgs_supply * (supply - vdd0);
    n = law(n0, n_t1, n_t2, dt);
    r1 = r1_rsil_units * law(rsil_ohm, rsil_t1, rsil_t2, dt) + r1_rhigh_units * law(rhigh_ohm, rhigh_t1, rhigh_t2, dt);
    r2 = law(tap_ohm[index], tap_t1[index], tap_t2[index], dt);
    current = n * vt * $ln(DIODE_UNITS) / r1 * (1.0 + i_supply * (supply - vdd0));
    return vgs + r2 * current;
  endfunction

  // LEVEL SHIFTERS
  // POR presets tap 32 (code 16), the clock low, the enable low, CAL low
  // and the offset trim code 64.
  logic       clock, enable, cal;
  logic [6:0] ofs;

  always @(por or set or clr) begin
    for (int i = 0; i < 6; i++) begin
      if (por) tap[i] = (i == 5);
      else if (set[i]) tap[i] = 1'b1;
      else if (clr[i]) tap[i] = 1'b0;
    end
  end

  always @(por or clk_set or clk_clr) begin
    if (por) clock = 1'b0;
    else if (clk_set) clock = 1'b1;
    else if (clk_clr) clock = 1'b0;
  end

  always @(por or en_set or en_clr) begin
    if (por) enable = 1'b0;
    else if (en_set) enable = 1'b1;
    else if (en_clr) enable = 1'b0;
  end

  always @(por or cal_set or cal_clr) begin
    if (por) cal = 1'b0;
    else if (cal_set) cal = 1'b1;
    else if (cal_clr) cal = 1'b0;
  end

  always @(por or ofs_set or ofs_clr) begin
    for (int i = 0; i < 7; i++) begin
      if (por) ofs[i] = (i == 6);
      else if (ofs_set[i]) ofs[i] = 1'b1;
      else if (ofs_clr[i]) ofs[i] = 1'b0;
    end
  end

  assign ready = !por;

  // TAP VOLTAGE
  always @(tap or temp_c or vdd or loaded) begin
    if (loaded && !$isunknown(tap)) vref = vref_at(tap, temp_c, vdd);
    else vref = 0.0;
  end

  // COMPARATOR
  // Decides on the rising clock while enabled; the SR latch holds CMP. CAL
  // ties the VTEST side of the preamplifier to the tap. A higher trim code
  // lowers the balance point.
  //
  // The fixed trim unit feeds SP only while CAL is high, which raises the
  // balance point by half a trim step during the calibration. The residual
  // after it is then centred on zero instead of lying a whole step to one
  // side. The model bench fits both parameters with CAL low.
  function automatic real balance_v(input logic [6:0] trim_code, input logic calibrating);
    return cmp_offset_v - (trim_code - 64.0) * cmp_trim_lsb_v + (calibrating ? cmp_trim_lsb_v / 2.0 : 0.0);
  endfunction

  initial cmp = 1'b0;

  always @(posedge clock) begin
    if (enable) cmp <= ((cal ? vref : vtest) - vref > balance_v(ofs, cal));
  end

endmodule
