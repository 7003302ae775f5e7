// Real-number model of the festrimclock oscillator period against the codes, temperature and supply.
`timescale 1ns / 1ps

// Quadratic through the three temperatures (-40, 27, 125 C) and the three supplies (1.62, 1.8, 1.98 V).
`define FESTRIMCLOCK_GRID(table, t, v) on_grid(t, v, table[0][0], table[0][1], table[0][2], \
    table[1][0], table[1][1], table[1][2], table[2][0], table[2][1], table[2][2])

module festrimclock_model (
    input  logic       run,        // core on (enable or gate_open in the macro)
    input  logic [6:0] freq_code,
    input  logic [4:0] tap_code,
    output logic       clock_raw
);

  real temp_c = 27.0;
  real vdd = 1.8;

  // PARAMETERS
  // The last indices of a table are the temperature (-40, 27, 125 C) and the
  // supply (1.62, 1.8, 1.98 V); array_ohms leads with code 0 and the bits,
  // device_amps with the tap. The defaults are the tt figures of the model
  // bench, drawn blocks extracted (signoff sim signoff/festrimclock.toml model
  // --corner tt), written here by python3 -m festrimclock.model --defaults.
  localparam real DRAIN_REFERENCE = 0.3;  // V, drain voltage of the device current table

// DEFAULTS BEGIN
  // Ohm, code 0, then the step of bits 0 to 6
  real array_ohms [0:7][0:2][0:2] = '{
      '{'{27566.397, 26093.872, 25406.476}, '{28942.003, 27427.981, 26666.345}, '{31230.363, 29709.235, 28887.696}},
      '{'{1203.9047, 1211.9749, 1216.2359}, '{1233.915, 1242.4168, 1247.1725}, '{1302.6409, 1311.2425, 1316.3746}},
      '{'{2406.9988, 2423.6109, 2432.314}, '{2467.0076, 2484.4425, 2494.1251}, '{2604.9246, 2622.5813, 2633.0318}},
      '{'{4810.8438, 4845.8377, 4863.8175}, '{4930.7609, 4967.3495, 4987.3755}, '{5206.9627, 5243.9637, 5265.5439}},
      '{'{9609.8142, 9686.4773, 9724.8468}, '{9849.2667, 9928.8509, 9971.427}, '{10401.527, 10481.661, 10527.534}},
      '{'{19177.502, 19354.34, 19439.562}, '{19654.841, 19836.678, 19930.855}, '{20757.846, 20940.123, 21041.366}},
      '{'{38217.222, 38647.001, 38845.229}, '{39165.609, 39603.386, 39821.45}, '{41366.783, 41803.666, 42037.658}},
      '{'{76035.472, 77114.295, 77590.83}, '{77910.11, 79001.395, 79523.862}, '{82303.623, 83389.673, 83949.898}}};
  // Ohm
  real shunt_ohms [0:2] = '{176187.94, 181307.33, 191952.72};
  // A at 0.3 V of drain, taps 0 to 31
  real device_amps [0:31][0:2] = '{
      '{4.211736e-10, 3.899834e-09, 2.4726434e-08},
      '{5.4894503e-10, 4.7447402e-09, 2.8614537e-08},
      '{7.1393512e-10, 5.7660087e-09, 3.3076031e-08},
      '{9.2644727e-10, 6.999093e-09, 3.8188534e-08},
      '{1.1994507e-09, 8.4862877e-09, 4.4037328e-08},
      '{1.5492126e-09, 1.0277913e-08, 5.07163e-08},
      '{1.9960811e-09, 1.2433651e-08, 5.8326883e-08},
      '{2.5654375e-09, 1.5023949e-08, 6.6978609e-08},
      '{3.2888685e-09, 1.8131506e-08, 7.6787715e-08},
      '{4.2055817e-09, 2.1852662e-08, 8.7877509e-08},
      '{5.3641386e-09, 2.6298747e-08, 1.0037588e-07},
      '{6.8244904e-09, 3.1597056e-08, 1.1441497e-07},
      '{8.6603728e-09, 3.7891518e-08, 1.3012888e-07},
      '{1.0961962e-08, 4.5342671e-08, 1.4765236e-07},
      '{1.3838785e-08, 5.4127153e-08, 1.6711826e-07},
      '{1.7422581e-08, 6.4436171e-08, 1.8865549e-07},
      '{2.1870011e-08, 7.6473427e-08, 2.1238696e-07},
      '{2.7364595e-08, 9.0451694e-08, 2.3842601e-07},
      '{3.4117971e-08, 1.0658951e-07, 2.6687565e-07},
      '{4.2369482e-08, 1.2510642e-07, 2.9782429e-07},
      '{5.2384389e-08, 1.4621854e-07, 3.3134474e-07},
      '{6.4449948e-08, 1.7013329e-07, 3.6748871e-07},
      '{7.8870193e-08, 1.9704524e-07, 4.0628756e-07},
      '{9.5958683e-08, 2.2713118e-07, 4.4774575e-07},
      '{1.1603083e-07, 2.6054696e-07, 4.9184317e-07},
      '{1.3939478e-07, 2.9742305e-07, 5.3852603e-07},
      '{1.6634398e-07, 3.3786351e-07, 5.8772024e-07},
      '{1.9714896e-07, 3.8194255e-07, 6.3932801e-07},
      '{2.3205178e-07, 4.297038e-07, 6.9324535e-07},
      '{2.7126037e-07, 4.8115712e-07, 7.4936074e-07},
      '{3.1494676e-07, 5.3627832e-07, 8.0757291e-07},
      '{3.6324431e-07, 5.9500543e-07, 8.6777594e-07}};
  // d ln(device current) / d drain, per V, taps 0 to 31
  real drain_per_volt [0:31][0:2] = '{
      '{0.10386677, 0.13594075, -0.31883702},
      '{0.12187154, 0.13633047, -0.26161367},
      '{0.13540402, 0.13625631, -0.21288679},
      '{0.14550639, 0.13575733, -0.1713476},
      '{0.1529618, 0.13486707, -0.13589796},
      '{0.15834499, 0.13361391, -0.10560549},
      '{0.16207434, 0.13202588, -0.079678748},
      '{0.16445789, 0.1301321, -0.057438264},
      '{0.16571658, 0.12796562, -0.038299481},
      '{0.1660071, 0.12556397, -0.021754027},
      '{0.16543973, 0.12296981, -0.0073583127},
      '{0.16409836, 0.12023169, 0.0052796776},
      '{0.16204836, 0.11740273, 0.01651047},
      '{0.15935047, 0.11454011, 0.026653095},
      '{0.15606712, 0.11170332, 0.036004852},
      '{0.15227162, 0.10895334, 0.044851347},
      '{0.14804884, 0.10635132, 0.053478216},
      '{0.14349686, 0.10395828, 0.062183338},
      '{0.13872407, 0.10183499, 0.071294285},
      '{0.13384512, 0.10004316, 0.081187219},
      '{0.12897561, 0.098647214, 0.092313026},
      '{0.12422678, 0.097717444, 0.10522629},
      '{0.11970173, 0.097334459, 0.12062148},
      '{0.11549293, 0.09759548, 0.13936257},
      '{0.11168202, 0.098623148, 0.16250082},
      '{0.10834154, 0.10057773, 0.1912414},
      '{0.10553832, 0.10367453, 0.22685166},
      '{0.10333871, 0.10820838, 0.27046688},
      '{0.10181532, 0.11458827, 0.32285718},
      '{0.10105594, 0.12338443, 0.38420953},
      '{0.10117513, 0.13538897, 0.45407318},
      '{0.10233016, 0.15168174, 0.5314435}};
  // V across the resistor and at the comparators
  real v1_volts [0:2][0:2] = '{
      '{0.4927074, 0.49257754, 0.49247388},
      '{0.49294561, 0.49279339, 0.49267535},
      '{0.49342508, 0.49323788, 0.49309434}};
  // ramp current per loop current
  real mirror_gain [0:2][0:2] = '{
      '{0.99871093, 0.99846164, 0.99823365},
      '{0.99840499, 0.99814445, 0.99790458},
      '{0.9981614, 0.99787588, 0.99760819}};
  // A, ramp current offset
  real mirror_amps [0:2][0:2] = '{
      '{4.8440907e-09, 5.9277152e-09, 6.9327974e-09},
      '{6.0530887e-09, 7.1867376e-09, 8.2425441e-09},
      '{8.3921454e-09, 9.6175203e-09, 1.0769155e-08}};
  // F, ramp charge per volt of V1 at the reference code
  real ramp_farads [0:2][0:2] = '{
      '{1.8530375e-12, 1.853544e-12, 1.8540831e-12},
      '{1.8632567e-12, 1.8639562e-12, 1.8642028e-12},
      '{1.8784693e-12, 1.8794635e-12, 1.8803409e-12}};
  // ns, ramp crossing to latch toggle at the reference code
  real delay_ns [0:2][0:2] = '{
      '{35.2312, 30.6199, 26.0256},
      '{36.05, 33.5377, 31.814},
      '{39.1525, 37.5825, 36.5614}};
  // ns, ramp time at the reference code
  real ramp_ns [0:2][0:2] = '{
      '{508.1808, 507.4724, 507.1042},
      '{508.5478, 507.8834, 507.414},
      '{506.7399, 506.2072, 505.919}};
  real delay_exponent = 0.11588787;  // t_d against the ramp time
  real start_ns = 1200;  // first clock_raw edge after run rises
// DEFAULTS END

  // INTERPOLATION
  function automatic real lagrange(real x, real x0, real x1, real x2, real y0, real y1, real y2);
    return y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
         + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
         + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1));
  endfunction

  function automatic real over_temperature(real t, real cold, real room, real hot);
    return lagrange(t, -40.0, 27.0, 125.0, cold, room, hot);
  endfunction

  function automatic real on_grid(real t, real v, real cold_low, real cold_nominal, real cold_high,
                                  real room_low, real room_nominal, real room_high,
                                  real hot_low, real hot_nominal, real hot_high);
    return over_temperature(t, lagrange(v, 1.62, 1.8, 1.98, cold_low, cold_nominal, cold_high),
                               lagrange(v, 1.62, 1.8, 1.98, room_low, room_nominal, room_high),
                               lagrange(v, 1.62, 1.8, 1.98, hot_low, hot_nominal, hot_high));
  endfunction

  // PERIOD
  // T = 2 (C V1 / I_ramp + t_d), with I = V1 / (R_array + R_triode) and
  // I_ramp = gain I + offset. R_triode is the device, a current source that
  // rises with its drain voltage, in parallel with the shunt, so the bottom
  // node of the array is solved first.
  function automatic real period_ns(int freq_code, int tap_code, real temp_c, real vdd);
    real array, shunt, device, coefficient, v1;
    real low, high, drain, current, ramp_current, ramp, delay;

    array = `FESTRIMCLOCK_GRID(array_ohms[0], temp_c, vdd);
    for (int bit_index = 0; bit_index < 7; bit_index++)
      if (freq_code[bit_index])
        array += `FESTRIMCLOCK_GRID(array_ohms[bit_index + 1], temp_c, vdd);
    shunt = over_temperature(temp_c, shunt_ohms[0], shunt_ohms[1], shunt_ohms[2]);
    device = $exp(over_temperature(temp_c, $ln(device_amps[tap_code][0]), $ln(device_amps[tap_code][1]),
                                   $ln(device_amps[tap_code][2])));
    coefficient = over_temperature(temp_c, drain_per_volt[tap_code][0], drain_per_volt[tap_code][1],
                                   drain_per_volt[tap_code][2]);
    v1 = `FESTRIMCLOCK_GRID(v1_volts, temp_c, vdd);

    // bottom node: the array current equals shunt and device current
    low = 0.0;
    high = v1;
    repeat (60) begin
      drain = 0.5 * (low + high);
      if ((v1 - drain) / array > drain / shunt + device * $exp(coefficient * (drain - DRAIN_REFERENCE)))
        low = drain;
      else
        high = drain;
    end
    current = (v1 - drain) / array;

    ramp_current = `FESTRIMCLOCK_GRID(mirror_gain, temp_c, vdd) * current
                 + `FESTRIMCLOCK_GRID(mirror_amps, temp_c, vdd);
    ramp = 1e9 * `FESTRIMCLOCK_GRID(ramp_farads, temp_c, vdd) * v1 / ramp_current;
    delay = `FESTRIMCLOCK_GRID(delay_ns, temp_c, vdd)
          * $pow(ramp / `FESTRIMCLOCK_GRID(ramp_ns, temp_c, vdd), delay_exponent);
    return 2.0 * (ramp + delay);
  endfunction

  // PARAMETER FILE
  // Lines of "name value"; a table entry is named with its indices, as in
  // array_ohms[3][1][2].
  function automatic int index_of(string name, int position);
    int found, value;
    found = -1;
    value = 0;
    for (int character = 0; character < name.len(); character++) begin
      if (name[character] == "[") begin
        found++;
        value = 0;
      end else if (found == position && name[character] >= "0" && name[character] <= "9")
        value = 10 * value + (name[character] - "0");
      else if (found == position && name[character] == "]")
        return value;
    end
    return -1;
  endfunction

  function automatic string base_of(string name);
    for (int character = 0; character < name.len(); character++)
      if (name[character] == "[") return name.substr(0, character - 1);
    return name;
  endfunction

  task automatic read_parameters(string path);
    int file, count, first, second, third;
    string name, base;
    real value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "festrimclock_model: cannot open %s", path);
    while ($fscanf(file, "%s %f\n", name, value) == 2) begin
      base = base_of(name);
      first = index_of(name, 0);
      second = index_of(name, 1);
      third = index_of(name, 2);
      if (base == "array_ohms" && first >= 0 && first < 8 && second >= 0 && second < 3 && third >= 0 && third < 3)
        array_ohms[first][second][third] = value;
      else if (base == "shunt_ohms" && first >= 0 && first < 3)
        shunt_ohms[first] = value;
      else if (base == "device_amps" && first >= 0 && first < 32 && second >= 0 && second < 3)
        device_amps[first][second] = value;
      else if (base == "drain_per_volt" && first >= 0 && first < 32 && second >= 0 && second < 3)
        drain_per_volt[first][second] = value;
      else if (base == "v1_volts" && first >= 0 && first < 3 && second >= 0 && second < 3)
        v1_volts[first][second] = value;
      else if (base == "mirror_gain" && first >= 0 && first < 3 && second >= 0 && second < 3)
        mirror_gain[first][second] = value;
      else if (base == "mirror_amps" && first >= 0 && first < 3 && second >= 0 && second < 3)
        mirror_amps[first][second] = value;
      else if (base == "ramp_farads" && first >= 0 && first < 3 && second >= 0 && second < 3)
        ramp_farads[first][second] = value;
      else if (base == "delay_ns" && first >= 0 && first < 3 && second >= 0 && second < 3)
        delay_ns[first][second] = value;
      else if (base == "ramp_ns" && first >= 0 && first < 3 && second >= 0 && second < 3)
        ramp_ns[first][second] = value;
      else if (name == "delay_exponent")
        delay_exponent = value;
      else if (name == "start_ns")
        start_ns = value;
      else
        $fatal(1, "festrimclock_model: unknown parameter %s in %s", name, path);
      count++;
    end
    if (!$feof(file)) $fatal(1, "festrimclock_model: unreadable line after %0d parameters in %s", count, path);
    $fclose(file);
  endtask

  initial begin
    string path;
    if ($value$plusargs("model_params=%s", path)) read_parameters(path);
  end

  // CLOCK
  // The core starts a start delay after run rises. When run falls, a high
  // phase runs to its end and a low phase stops at once, as the latch is held
  // reset then.
  initial clock_raw = 1'b0;

  always begin
    clock_raw = 1'b0;
    wait (run);
    fork
      #(start_ns);
      wait (!run);
    join_any
    disable fork;
    while (run) begin
      clock_raw = 1'b1;
      #(period_ns(freq_code, tap_code, temp_c, vdd) / 2.0);
      clock_raw = 1'b0;
      fork
        #(period_ns(freq_code, tap_code, temp_c, vdd) / 2.0);
        wait (!run);
      join_any
      disable fork;
    end
  end

endmodule

`undef FESTRIMCLOCK_GRID
