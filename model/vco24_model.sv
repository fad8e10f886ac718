// -----------------------------------------------------------------------------
// model/vco24_model.sv   Real-number model of the vco24 macro
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module vco24_model (
    input  logic       en,
    input  logic       diven,
    input  logic       iqen,
    input  logic [3:0] band,
    input  logic [2:0] itrim,
    input  real        vtune,
    input  real        temperature,
    output real        freq_hz,
    output real        amp_v,
    output real        icc_ma,
    output real        iddo_ma,
    output real        iq_amp_i_v,
    output real        iq_amp_q_v,
    output real        iq_lag_deg,
    output logic       divp,
    output logic       divn
);
    // fitted parameters of one corner, found through iverilog -I
    `include "vco24_params.svh"

    // ---- Constants
    localparam real PI            = 3.14159265358979323846;
    localparam real V_CENTRE_TUNE = 0.75;          // VTUNE where dCvar is zero
    localparam real PS            = 1.0e12;        // picoseconds per second
    localparam real T90_PS        = T90_NS * 1.0e3;
    localparam real EDGE_PS       = 1.0e-3;        // one 1 fs precision step

    // The frequency follows the VVAR offset in 100 ns steps, to bound the event count.
    // The settling time constant is several microseconds, so the staircase stays close to the exponential.
    localparam real TICK_PS       = 100.0e3;

    // divider states
    localparam logic [1:0] DIV_OFF  = 2'd0;        // DIVP low, DIVN high
    localparam logic [1:0] DIV_TANK = 2'd1;        // tank frequency / 16
    localparam logic [1:0] DIV_SELF = 2'd2;        // free-running, SELF_HZ / 16
    localparam logic [1:0] DIV_BAD  = 2'd3;        // unknown input, DIVP and DIVN X

    // ---- Temperature
    // X(T) is the Lagrange quadratic through X at T_COLD_C, T_ROOM_C and T_HOT_C
    function automatic real at_temperature(input real cold, input real room, input real hot, input real t);
        at_temperature = cold * (t - T_ROOM_C) * (t - T_HOT_C) / ((T_COLD_C - T_ROOM_C) * (T_COLD_C - T_HOT_C))
                       + room * (t - T_COLD_C) * (t - T_HOT_C) / ((T_ROOM_C - T_COLD_C) * (T_ROOM_C - T_HOT_C))
                       + hot  * (t - T_COLD_C) * (t - T_ROOM_C) / ((T_HOT_C - T_COLD_C) * (T_HOT_C - T_ROOM_C));
    endfunction

    function automatic real c_fixed(input real t);
        c_fixed = at_temperature(C_FIXED_COLD_F, C_FIXED_ROOM_F, C_FIXED_HOT_F, t);
    endfunction

    function automatic real c_bit(input integer k, input real t);
        case (k)
            0:       c_bit = at_temperature(C_BIT0_COLD_F, C_BIT0_ROOM_F, C_BIT0_HOT_F, t);
            1:       c_bit = at_temperature(C_BIT1_COLD_F, C_BIT1_ROOM_F, C_BIT1_HOT_F, t);
            2:       c_bit = at_temperature(C_BIT2_COLD_F, C_BIT2_ROOM_F, C_BIT2_HOT_F, t);
            default: c_bit = at_temperature(C_BIT3_COLD_F, C_BIT3_ROOM_F, C_BIT3_HOT_F, t);
        endcase
    endfunction

    // ---- Swing
    // differential peak swing at ITRIM 4, quadratic in code through codes 0, 8 and 15
    function automatic real amp_code8(input real t);
        amp_code8 = at_temperature(AMP_CODE8_COLD_V, AMP_CODE8_ROOM_V, AMP_CODE8_HOT_V, t);
    endfunction

    function automatic real amp_in_code(input logic [3:0] code);
        real k, middle;
        k      = $itor(code);
        middle = amp_code8(T_CORNER_C);
        amp_in_code = AMP_CODE0_V  * (k - 8.0) * (k - 15.0) / 120.0
                    - middle       *  k        * (k - 15.0) / 56.0
                    + AMP_CODE15_V *  k        * (k - 8.0)  / 105.0;
    endfunction

    // tail current relative to code 4
    function automatic real itrim_scale(input logic [2:0] code);
        itrim_scale = 1.0 + ITRIM_STEP * ($itor(code) - 4.0);
    endfunction

    // Away from T_CORNER_C the swing scales as that of code 8 does.
    function automatic real amplitude(input logic [3:0] code, input logic [2:0] trim, input real t);
        amplitude = amp_in_code(code) * itrim_scale(trim) * amp_code8(t) / amp_code8(T_CORNER_C);
    endfunction

    // ---- Varactor
    // The large-signal C-V is the AC tanh step swept by the swing, and VAR_LS_* are fitted
    // to transients at code 8, ITRIM 4 and T_CORNER_C. The width is the AC fit's at T.
    // The sweep's peak follows the swing, because the varactor hangs on the tank.
    // swing(T)  = VAR_LS_SWING_F * swing_ac(T) / swing_ac(T_CORNER_C)
    // centre(T) = VAR_LS_CENTRE_V + centre_ac(T) - centre_ac(T_CORNER_C)
    // peak      = VAR_LS_PEAK_V * amplitude(code, ITRIM, T) / amplitude(8, 4, T_CORNER_C)
    localparam int SWEEP_NODES = 32;

    function automatic real swing_ac(input real t);
        swing_ac = at_temperature(VAR_SWING_COLD_F, VAR_SWING_ROOM_F, VAR_SWING_HOT_F, t);
    endfunction

    function automatic real centre_ac(input real t);
        centre_ac = at_temperature(VAR_CENTRE_COLD_V, VAR_CENTRE_ROOM_V, VAR_CENTRE_HOT_V, t);
    endfunction

    function automatic real width_ac(input real t);
        width_ac = at_temperature(VAR_WIDTH_COLD_V, VAR_WIDTH_ROOM_V, VAR_WIDTH_HOT_V, t);
    endfunction

    // Mean of tanh((v + peak cos(phase) - centre) / width) over one cycle, each phase weighted by
    // sin^2 as the charge's fundamental weighs it (Gauss-Chebyshev nodes of the second kind).
    function automatic real swept_tanh(input real v, input real centre, input real width, input real peak);
        real angle, weight, sum;
        sum = 0.0;
        for (int k = 1; k <= SWEEP_NODES; k++) begin
            angle  = PI * k / (SWEEP_NODES + 1.0);
            weight = $sin(angle) * $sin(angle);
            sum    = sum + weight * $tanh((v + peak * $cos(angle) - centre) / width);
        end
        swept_tanh = 2.0 * sum / (SWEEP_NODES + 1.0);
    endfunction

    // dCvar = swing(T) * (swept_tanh(V) - swept_tanh(0.75 V))
    function automatic real d_cvar(input logic [3:0] code, input logic [2:0] trim, input real v, input real t);
        real swing, centre, width, peak;
        swing  = VAR_LS_SWING_F * swing_ac(t) / swing_ac(T_CORNER_C);
        centre = VAR_LS_CENTRE_V + centre_ac(t) - centre_ac(T_CORNER_C);
        width  = width_ac(t);
        peak   = VAR_LS_PEAK_V * amplitude(code, trim, t) / amplitude(4'd8, 3'd4, T_CORNER_C);
        d_cvar = swing * (swept_tanh(v, centre, width, peak) - swept_tanh(V_CENTRE_TUNE, centre, width, peak));
    endfunction

    // ---- Tank
    // C = C_FIXED + sum of the selected C_BITk + dCvar
    function automatic real c_tank(input logic [3:0] code, input logic [2:0] trim, input real v, input real t);
        real c;
        c = c_fixed(t);
        for (int k = 0; k < 4; k++)
            if (code[k]) c = c + c_bit(k, t);
        c_tank = c + d_cvar(code, trim, v, t);
    endfunction

    // ---- Large-signal ratio
    // The line in code is fitted at T_CORNER_C. Away from it the line scales as the ratio at code 8 does,
    // which is fitted at T_COLD_C, T_ROOM_C and T_HOT_C.
    function automatic real ratio_code8(input real t);
        ratio_code8 = at_temperature(RATIO_CODE8_COLD, RATIO_CODE8_ROOM, RATIO_CODE8_HOT, t);
    endfunction

    function automatic real ratio(input logic [3:0] code, input real t);
        ratio = (RATIO_CODE0 + (RATIO_CODE15 - RATIO_CODE0) * $itor(code) / 15.0)
              * ratio_code8(t) / ratio_code8(T_CORNER_C);
    endfunction

    // f = ratio / (2 pi sqrt(L C))
    // DIVEN low subtracts PULL_HZ, because the fit is made with the divider running,
    // and IQEN high adds IQ_PULL_HZ, because it is made with the I/Q outputs off.
    function automatic real f_settled(input logic [3:0] code, input logic [2:0] trim, input real v, input real t,
                                      input logic div_on, input logic iq_on);
        f_settled = ratio(code, t) / (2.0 * PI * $sqrt(L_TANK_H * c_tank(code, trim, v, t)));
        if (!div_on) f_settled = f_settled - PULL_HZ;
        if (iq_on)   f_settled = f_settled + IQ_PULL_HZ;
    endfunction

    // ---- VVAR settling
    function automatic real magnitude(input real x);
        magnitude = (x < 0.0) ? -x : x;
    endfunction

    // offset = VVAR_OFFSET_HZ * exp(-t / tau), down to 1 MHz at SETTLE_US
    localparam real OFFSET_MAG_HZ = (VVAR_OFFSET_HZ < 0.0) ? -VVAR_OFFSET_HZ : VVAR_OFFSET_HZ;
    localparam bit  SETTLES       = OFFSET_MAG_HZ > 1.0e6;
    localparam real TAU_PS        = SETTLES ? SETTLE_US * 1.0e6 / $ln(OFFSET_MAG_HZ / 1.0e6) : 1.0;

    function automatic real vvar_offset_hz(input real since_en_ps);
        vvar_offset_hz = SETTLES ? VVAR_OFFSET_HZ * $exp(-since_en_ps / TAU_PS) : 0.0;
    endfunction

    // The benches wait this long after EN rises before reading a settled frequency.
    // The offset is then below 1 kHz (4e-8 of the frequency), and the wait is capped at 10 * SETTLE_US.
    function automatic real settle_wait_us();
        real wait_us;
        if (!SETTLES) settle_wait_us = 0.0;
        else begin
            wait_us = TAU_PS * 1.0e-6 * $ln(OFFSET_MAG_HZ / 1.0e3);
            settle_wait_us = (wait_us < 10.0 * SETTLE_US) ? wait_us : 10.0 * SETTLE_US;
        end
    endfunction

    // ---- State
    real        nan_value = 0.0 / 0.0;
    realtime    t_en_rise = 0.0;                   // VVAR settling starts here
    realtime    t_start   = 0.0;                   // when starting last rose
    logic       en_last   = 1'b0;
    bit         starting  = 1'b0;                  // EN high, loop gain above one
    integer     wake_seq  = 0;
    integer     wake_tag  = 0;                     // written T90_NS after each start
    logic [1:0] div_mode  = DIV_BAD;
    real        tank_hz   = 0.0;                   // read by the divider
    bit         warned_en, warned_diven, warned_iqen, warned_band, warned_itrim, warned_vtune_nan, warned_temp, warned_vtune_range;

    // Test each signal apart, because Icarus 13 misreads $isunknown of some concatenations of nets.
    function automatic bit inputs_known();
        inputs_known = !$isunknown(en) && !$isunknown(diven) && !$isunknown(iqen) && !$isunknown(band) && !$isunknown(itrim)
                    && vtune == vtune && temperature == temperature;
    endfunction

    function automatic real vtune_clamped();
        if (vtune < 0.0)        vtune_clamped = 0.0;
        else if (vtune > VCC_V) vtune_clamped = VCC_V;
        else                    vtune_clamped = vtune;
    endfunction

    function automatic bit oscillating();
        oscillating = starting && ($realtime - t_start >= T90_PS - EDGE_PS);
    endfunction

    function automatic bit settling();
        settling = en === 1'b1 && magnitude(vvar_offset_hz($realtime - t_en_rise)) >= 1.0;
    endfunction

    // ---- Input warnings
    // one warning for each excursion
    task warn_inputs;
        if ($isunknown(en)) begin
            if (!warned_en) $warning("vco24_model: EN is %b; the outputs are unknown", en);
            warned_en = 1'b1;
        end else warned_en = 1'b0;

        if ($isunknown(diven)) begin
            if (!warned_diven) $warning("vco24_model: DIVEN is %b; the outputs are unknown", diven);
            warned_diven = 1'b1;
        end else warned_diven = 1'b0;

        if ($isunknown(iqen)) begin
            if (!warned_iqen) $warning("vco24_model: IQEN is %b; the outputs are unknown", iqen);
            warned_iqen = 1'b1;
        end else warned_iqen = 1'b0;

        if ($isunknown(band)) begin
            if (!warned_band) $warning("vco24_model: BAND is %b; the outputs are unknown", band);
            warned_band = 1'b1;
        end else warned_band = 1'b0;

        if ($isunknown(itrim)) begin
            if (!warned_itrim) $warning("vco24_model: ITRIM is %b; the outputs are unknown", itrim);
            warned_itrim = 1'b1;
        end else warned_itrim = 1'b0;

        if (vtune != vtune) begin
            if (!warned_vtune_nan) $warning("vco24_model: VTUNE is NaN; the outputs are unknown");
            warned_vtune_nan = 1'b1;
        end else warned_vtune_nan = 1'b0;

        if (temperature != temperature) begin
            if (!warned_temp) $warning("vco24_model: the temperature is NaN; the outputs are unknown");
            warned_temp = 1'b1;
        end else warned_temp = 1'b0;

        if (vtune < 0.0 || vtune > VCC_V) begin
            if (!warned_vtune_range)
                $warning("vco24_model: VTUNE %.3f V lies outside 0 to %.2f V; clamped", vtune, VCC_V);
            warned_vtune_range = 1'b1;
        end else warned_vtune_range = 1'b0;
    endtask

    // ---- Outputs
    task update;
        if (!inputs_known()) begin
            // unknown input, X on DIVP and DIVN, NaN on the real outputs
            freq_hz    = nan_value;
            amp_v      = nan_value;
            icc_ma     = nan_value;
            iddo_ma    = nan_value;
            iq_amp_i_v = nan_value;
            iq_amp_q_v = nan_value;
            iq_lag_deg = nan_value;
            div_mode   = DIV_BAD;
        end else if (!en) begin
            // powered down, DIVEN and IQEN held
            freq_hz    = 0.0;
            amp_v      = 0.0;
            icc_ma     = 0.0;
            iddo_ma    = 0.0;
            iq_amp_i_v = 0.0;
            iq_amp_q_v = 0.0;
            iq_lag_deg = 0.0;
            div_mode   = DIV_OFF;
        end else begin
            // ICC_MA and IQ_ICC_MA are fitted at ITRIM 4 and are not scaled by ITRIM.
            icc_ma  = iqen ? IQ_ICC_MA : ICC_MA;
            iddo_ma = (iqen ? IQ_IDDO_MA : IDDO_MA) - (diven ? 0.0 : IDDO_DIV_MA);
            tank_hz = f_settled(band, itrim, vtune_clamped(), temperature, diven, iqen)
                    + vvar_offset_hz($realtime - t_en_rise);

            if (oscillating()) begin
                freq_hz = tank_hz;
                amp_v   = amplitude(band, itrim, temperature);
            end else begin
                freq_hz = 0.0;
                amp_v   = 0.0;
            end

            // I/Q outputs: fitted at code 8 and 0.75 V, the drivers limiting
            if (oscillating() && iqen) begin
                iq_amp_i_v = IQ_AMP_I_V;
                iq_amp_q_v = IQ_AMP_Q_V;
                iq_lag_deg = 90.0 + IQ_PHASE_ERR_DEG;
            end else begin
                iq_amp_i_v = 0.0;
                iq_amp_q_v = 0.0;
                iq_lag_deg = 0.0;
            end

            div_mode = !diven ? DIV_OFF : oscillating() ? DIV_TANK : DIV_SELF;
        end
    endtask

    // ---- Input changes and start-up
    // Start-up is a step with no envelope. freq_hz and amp_v appear T90_NS after EN rises,
    // or after ITRIM lifts the loop gain above one with EN high.
    task inputs_changed;
        bit start_now;
        warn_inputs();

        // EN edge
        if (en === 1'b1 && en_last !== 1'b1) t_en_rise = $realtime;
        en_last = en;

        // start-up wake
        start_now = en === 1'b1 && !$isunknown(itrim) && LOOP_GAIN * itrim_scale(itrim) > 1.0;
        if (start_now && !starting) begin
            t_start  = $realtime;
            wake_seq = wake_seq + 1;
            wake_tag <= #(T90_PS) wake_seq;
        end
        starting = start_now;

        update();
    endtask

    initial #0 inputs_changed();
    always @(en, diven, iqen, band, itrim, vtune, temperature) inputs_changed();
    always @(wake_tag) update();
    always #(TICK_PS) if (settling()) update();

    // ---- Divider by 16
    // each half period is 8 periods of the frequency at its start
    logic    div_q        = 1'b0;
    bit      div_running  = 1'b0;
    realtime next_edge_ps = 0.0;
    real     half_ps;

    always begin : divider_clock
        if (div_mode == DIV_TANK || div_mode == DIV_SELF) begin
            if (!div_running) next_edge_ps = $realtime;
            div_running  = 1'b1;
            half_ps      = 8.0 * PS / ((div_mode == DIV_TANK) ? tank_hz : SELF_HZ);
            next_edge_ps = next_edge_ps + half_ps;
            #(next_edge_ps - $realtime);
            div_q = ~div_q;
        end else begin
            div_running = 1'b0;
            div_q       = 1'b0;
            @(div_mode);
        end
    end

    assign divp = (div_mode == DIV_BAD) ? 1'bx : (div_mode == DIV_OFF) ? 1'b0 : div_q;
    assign divn = ~divp;
endmodule
