`timescale 1ns / 1fs

module macuvo_model #(
    parameter real vref = 0.9,

    // electrode
    parameter real r_series = 10e3,
    parameter real c_dl = 1e-9,
    parameter real r_leak = 10e6,
    parameter real r_return = 10e3,

    // frontend
    parameter real cin = 9.88e-12,
    parameter real cf = 32.8e-15,
    parameter real c_par = 0.3e-12,
    parameter real r_pseudo = 5e13,
    parameter real r_settle = 1e5,
    parameter real r_release = 1e9,
    parameter real r_sc = 4.32e6,

    // ota
    parameter real gm = 112.8e-6,
    parameter real g_run = 3.2e-9,
    parameter real v_os = 0.0,
    parameter real c0 = 1.65e-12,
    parameter real c_out = 0.3e-12,

    // ripple filter and load
    parameter real r1 = 2.0e6,
    parameter real c1 = 1.31e-12,
    parameter real r2 = 6.0e6,
    parameter real c2 = 0.096e-12,
    parameter real c_load = 0.5e-12,

    // servo
    parameter real g_trim = 5e-6,
    parameter real c_s = 0.1e-12,
    parameter real c_i = 1.8e-12,
    parameter real c_p = 0.65e-12,
    parameter int servo_sign = 1,

    // input-referred white noise in V/sqrt(Hz)
    parameter real noise_white = 0.0,
    parameter int seed = 1,

    parameter real dt = 50e-9
) (
    // one rising edge per time step; the other inputs are read at that edge
    input  logic tick,
    input  logic clk,
    input  logic settle,
    // release is a Verilog keyword
    input  logic release_on,
    input  logic acquire,
    // the servo's transfer strobe, as chopctl makes it
    input  logic transfer,
    input  real  src,
    output real  ota_out,
    output real  out,
    output real  v_integ,
    output real  i_trim
);

    localparam int TISSUE = 0;
    localparam int INP = 1;
    localparam int INN = 2;
    localparam int SUM_P = 3;
    localparam int SUM_N = 4;
    localparam int OTA_OUT = 5;
    localparam int MID = 6;
    localparam int OUT = 7;
    localparam int NODES = 8;

    // node voltages less vref, at this step and the one before
    real x [NODES];
    real x_before [NODES];
    real solution [NODES];

    // absolute node voltages for the equations, held at vref between uses
    real probe [NODES];
    real current [NODES];
    real charge [NODES];
    real rest_current [NODES];
    real rest_charge [NODES];

    // the step x' = ahead x + behind x_before - inverse f, where f is the current the
    // sources drive out of each node at rest and inverse is that of 1.5 C/dt + G
    real capacitance [NODES][NODES];
    real factors [NODES][NODES];
    real inverse [NODES][NODES];
    real ahead [NODES][NODES];
    real behind [NODES][NODES];
    int order [NODES];

    // sources and switches over the step being taken
    real source_level;
    real chop_current;
    real noise_level;
    real integ_anchor;
    logic shorted;
    logic released;
    logic following;

    // controls over the step that ends at the present edge
    logic clk_before;
    logic settle_before;
    logic release_before;
    logic acquire_before;
    logic transfer_before;

    int noise_seed;
    logic running;

    // current leaving each node through its resistive and active elements
    task automatic node_currents;
        real g_feedback;
        real integ;
        real i_ota;

        g_feedback = 1.0/r_pseudo + (shorted ? 1.0/r_settle : 0.0) + (released ? 1.0/r_release : 0.0);
        integ = following ? integ_anchor - c_p/c_i*probe[OUT] : v_integ;
        i_ota = gm*(probe[SUM_P] + noise_level - probe[SUM_N]) - g_run*(probe[OTA_OUT] - vref)
                + servo_sign*g_trim*(integ - vref) + chop_current;

        current[TISSUE]  = (probe[TISSUE] - source_level)/r_series + (probe[TISSUE] - probe[INP])/r_leak;
        current[INP]     = (probe[INP] - probe[TISSUE])/r_leak;
        current[INN]     = (probe[INN] - vref)/r_return;
        current[SUM_P]   = g_feedback*(probe[SUM_P] - vref) + (probe[SUM_P] - probe[SUM_N])/r_sc;
        current[SUM_N]   = g_feedback*(probe[SUM_N] - probe[OTA_OUT]) + (probe[SUM_N] - probe[SUM_P])/r_sc;
        current[OTA_OUT] = g_feedback*(probe[OTA_OUT] - probe[SUM_N]) + (probe[OTA_OUT] - probe[MID])/r1 - i_ota;
        current[MID]     = (probe[MID] - probe[OTA_OUT])/r1 + (probe[MID] - probe[OUT])/r2;
        current[OUT]     = (probe[OUT] - probe[MID])/r2;
    endtask

    // charge on each node's capacitors
    task automatic node_charges;
        charge[TISSUE]  = c_dl*(probe[TISSUE] - probe[INP]);
        charge[INP]     = c_dl*(probe[INP] - probe[TISSUE]) + cin*(probe[INP] - probe[SUM_P]);
        charge[INN]     = cin*(probe[INN] - probe[SUM_N]);
        charge[SUM_P]   = cin*(probe[SUM_P] - probe[INP]) + cf*(probe[SUM_P] - vref) + c_par*probe[SUM_P];
        charge[SUM_N]   = cin*(probe[SUM_N] - probe[INN]) + cf*(probe[SUM_N] - probe[OTA_OUT]) + c_par*probe[SUM_N];
        charge[OTA_OUT] = cf*(probe[OTA_OUT] - probe[SUM_N]) + (c0 + c_out)*probe[OTA_OUT];
        charge[MID]     = c1*probe[MID];
        charge[OUT]     = (c2 + c_load)*probe[OUT];
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic rest_probe;
        for (int j = 0; j < NODES; j++)
            probe[j] = vref;
    endtask

    // the equations are linear, so column j of G and of C is their change for a unit
    // step of node j from rest
    task automatic factor;
        real pivot;
        real swap;
        real scale;
        real sum;
        int row;
        int index;

        rest_probe;
        node_currents;
        node_charges;
        for (int i = 0; i < NODES; i++) begin
            rest_current[i] = current[i];
            rest_charge[i] = charge[i];
        end
        for (int j = 0; j < NODES; j++) begin
            rest_probe;
            probe[j] = vref + 1.0;
            node_currents;
            node_charges;
            for (int i = 0; i < NODES; i++) begin
                capacitance[i][j] = charge[i] - rest_charge[i];
                factors[i][j] = 1.5/dt*capacitance[i][j] + current[i] - rest_current[i];
            end
        end
        rest_probe;

        // lu with partial pivoting
        for (int i = 0; i < NODES; i++)
            order[i] = i;
        for (int k = 0; k < NODES; k++) begin
            row = k;
            for (int i = k + 1; i < NODES; i++)
                if (magnitude(factors[i][k]) > magnitude(factors[row][k]))
                    row = i;
            if (factors[row][k] == 0.0)
                $fatal(1, "singular node matrix");
            for (int j = 0; j < NODES; j++) begin
                swap = factors[k][j];
                factors[k][j] = factors[row][j];
                factors[row][j] = swap;
            end
            index = order[k];
            order[k] = order[row];
            order[row] = index;
            pivot = factors[k][k];
            for (int i = k + 1; i < NODES; i++) begin
                scale = factors[i][k]/pivot;
                factors[i][k] = scale;
                for (int j = k + 1; j < NODES; j++)
                    factors[i][j] = factors[i][j] - scale*factors[k][j];
            end
        end

        // inverse, one unit column at a time
        for (int column = 0; column < NODES; column++) begin
            for (int i = 0; i < NODES; i++) begin
                sum = order[i] == column ? 1.0 : 0.0;
                for (int j = 0; j < i; j++)
                    sum = sum - factors[i][j]*solution[j];
                solution[i] = sum;
            end
            for (int i = NODES - 1; i >= 0; i--) begin
                sum = solution[i];
                for (int j = i + 1; j < NODES; j++)
                    sum = sum - factors[i][j]*solution[j];
                solution[i] = sum/factors[i][i];
            end
            for (int i = 0; i < NODES; i++)
                inverse[i][column] = solution[i];
        end

        for (int i = 0; i < NODES; i++)
            for (int j = 0; j < NODES; j++) begin
                sum = 0.0;
                for (int k = 0; k < NODES; k++)
                    sum = sum + inverse[i][k]*capacitance[k][j];
                ahead[i][j] = 2.0/dt*sum;
                behind[i][j] = -0.5/dt*sum;
            end
    endtask

    // second-order backward difference, C (3 x' - 4 x + x_before)/(2 dt) + G x' + f = 0;
    // the sums are spelled out because vvp runs a loop several times slower
    `define MACUVO_ROW(m, i, u) (m[i][0]*u[0] + m[i][1]*u[1] + m[i][2]*u[2] + m[i][3]*u[3] \
                                + m[i][4]*u[4] + m[i][5]*u[5] + m[i][6]*u[6] + m[i][7]*u[7])
    `define MACUVO_STEP(i) (`MACUVO_ROW(ahead, i, x) + `MACUVO_ROW(behind, i, x_before) \
                           - `MACUVO_ROW(inverse, i, current))

    task automatic advance;
        node_currents;
        solution[0] = `MACUVO_STEP(0);
        solution[1] = `MACUVO_STEP(1);
        solution[2] = `MACUVO_STEP(2);
        solution[3] = `MACUVO_STEP(3);
        solution[4] = `MACUVO_STEP(4);
        solution[5] = `MACUVO_STEP(5);
        solution[6] = `MACUVO_STEP(6);
        solution[7] = `MACUVO_STEP(7);
        x_before[0] = x[0];
        x_before[1] = x[1];
        x_before[2] = x[2];
        x_before[3] = x[3];
        x_before[4] = x[4];
        x_before[5] = x[5];
        x_before[6] = x[6];
        x_before[7] = x[7];
        x[0] = solution[0];
        x[1] = solution[1];
        x[2] = solution[2];
        x[3] = solution[3];
        x[4] = solution[4];
        x[5] = solution[5];
        x[6] = solution[6];
        x[7] = solution[7];
    endtask

    `undef MACUVO_STEP
    `undef MACUVO_ROW

    // the rest state
    initial begin
        for (int i = 0; i < NODES; i++) begin
            x[i] = 0.0;
            x_before[i] = 0.0;
        end
        rest_probe;
        v_integ = vref;
        integ_anchor = vref;
        noise_seed = seed;
        running = 1'b0;
        ota_out = vref;
        out = vref;
        i_trim = 0.0;
    end

    always @(posedge tick) begin
        source_level = src;
        if (running)
            advance;
        ota_out = vref + x[OTA_OUT];
        out = vref + x[OUT];
        if (following)
            v_integ = integ_anchor - c_p/c_i*out;

        // servo transfers, against the controls held up to this clock edge
        if (running && clk && !clk_before && acquire_before && transfer_before && !settle_before)
            v_integ = v_integ - c_s/c_i*(out - vref);
        if (settle)
            v_integ = vref;
        i_trim = servo_sign*g_trim*(v_integ - vref);

        // switches and sources for the next step
        if (!running || shorted != settle || released != release_on || following != (acquire && !settle)) begin
            shorted = settle;
            released = release_on;
            following = acquire && !settle;
            factor;
        end
        integ_anchor = v_integ + c_p/c_i*out;
        chop_current = clk ? gm*v_os : -gm*v_os;
        noise_level = noise_white > 0.0 ? noise_white/$sqrt(2.0*dt)*$dist_normal(noise_seed, 0, 1000000)/1.0e6 : 0.0;

        clk_before = clk;
        settle_before = settle;
        release_before = release_on;
        acquire_before = acquire;
        transfer_before = transfer;
        running = 1'b1;
    end

endmodule
