`timescale 1ns / 1ps

// Real-number model of the daylong macro, seen from the sequencer's ports.
//
// The defaults are the typical corner's block figures from a run of bench model
// (tt, 25 C, 1.2 V, extracted sense amplifier, commit 1aecca9); the bench passes
// each corner's own figures. Every storage node is a voltage. A read discharges
// the bitline of a stored one with the cell's read current until the replica
// fires SAE, and the latch resolves the difference from VREF, less the input
// offset, in a time that grows with the logarithm of the input it is given.
module daylong_model #(
    // supply and reference
    parameter real supply_v                      = 1.2,
    parameter real reference_below_supply_v      = 0.3,

    // storage node
    parameter real one_written_v                 = 1.1765,
    parameter real zero_written_v                = 0.0,
    parameter real one_droop_wbl_low_mv_per_us   = 0.8715,
    parameter real one_droop_wbl_high_mv_per_us  = 0.8705,
    parameter real one_droop_slope_v             = 0.1474,
    parameter real zero_rise_wbl_high_mv_per_us  = 0.0505,

    // cell read current, alpha-power law in the storage node voltage, node floating
    parameter real read_current_ua               = 24.87,
    parameter real read_current_sn_v             = 0.7,
    parameter real read_threshold_v              = 0.3758,
    parameter real read_alpha                    = 2.175,

    // bitline: cells and sense amplifier from block runs, wire from the floorplan
    parameter real bitline_devices_ff            = 53.22,
    parameter real bitline_wire_ff               = 6.4,

    // sense amplifier
    parameter real offset_mv                     = 0.78,
    parameter real decision_small_ns             = 0.870,
    parameter real small_input_mv                = 20.0,
    parameter real decision_large_ns             = 0.607,
    parameter real large_input_mv                = 300.0,

    // read timer, from RD's rising edge at the macro's pin
    parameter real rd_to_rwl_ns                  = 2.676,
    parameter real rwl_to_sae_ns                 = 1.241
) (
    input  logic [15:0] wwlen,
    input  logic [15:0] rwlen,
    input  logic [15:0] wdata,
    input  logic        rd,
    output logic [15:0] sdata
);

    localparam int WORDS = 16;
    localparam int BITS  = 16;

    real         storage_v [WORDS][BITS];
    realtime     settled_at;
    logic [15:0] written;
    logic [15:0] bitlines;

    // latch time constant from the two measured decisions
    localparam real regeneration_ns = (decision_small_ns - decision_large_ns)
                                      / $ln(large_input_mv / small_input_mv);

    localparam real bitline_ff = bitline_devices_ff + bitline_wire_ff;

    function automatic real read_current_a(input real sn_v);
        if (sn_v <= read_threshold_v)
            return 0.0;
        return read_current_ua * 1e-6
               * (((sn_v - read_threshold_v) / (read_current_sn_v - read_threshold_v)) ** read_alpha);
    endfunction

    // bitline fall of a cell by SAE, dv = I t / C, which the bitline's ground ends at the supply
    function automatic real bitline_discharge_v(input real sn_v);
        return read_current_a(sn_v) * rwl_to_sae_ns * 1e-9 / (bitline_ff * 1e-15);
    endfunction

    function automatic real bitline_fall_v(input real sn_v);
        real fall;
        fall = bitline_discharge_v(sn_v);
        return (fall > supply_v) ? supply_v : fall;
    endfunction

    // preamplifier input at SAE, VREF - RBL, less the offset; positive reads a one
    function automatic real latch_input_mv(input real sn_v);
        return (bitline_fall_v(sn_v) - reference_below_supply_v) * 1e3 - offset_mv;
    endfunction

    function automatic real decision_ns(input real input_mv);
        real magnitude;
        magnitude = (input_mv < 0.0) ? -input_mv : input_mv;
        if (magnitude >= large_input_mv)
            return decision_large_ns;
        if (magnitude < 1e-3)
            magnitude = 1e-3;
        return decision_large_ns + regeneration_ns * $ln(large_input_mv / magnitude);
    endfunction

    function automatic real access_ns(input real sn_v);
        return rwl_to_sae_ns + decision_ns(latch_input_mv(sn_v));
    endfunction

    // A held one leaks through the storage device's gate and the write device, whose
    // currents fall about exponentially with the node voltage:
    //   dv/dt = -r(v),  r(v) = r_written exp((v - v_written) / v_slope)
    //   v(t)  = v0 - v_slope ln(1 + r(v0) t / v_slope)
    function automatic real one_after(input real v0, input real rate_mv_per_us, input real elapsed_us);
        real rate_v_per_us;
        rate_v_per_us = rate_mv_per_us * 1e-3 * $exp((v0 - one_written_v) / one_droop_slope_v);
        return v0 - one_droop_slope_v * $ln(1.0 + rate_v_per_us * elapsed_us / one_droop_slope_v);
    endfunction

    // a held zero rises at its measured rate while its write bitline is high
    task automatic settle_storage();
        real elapsed_us;
        elapsed_us = ($realtime - settled_at) / 1000.0;
        for (int word = 0; word < WORDS; word++)
            for (int bit_index = 0; bit_index < BITS; bit_index++) begin
                real v;
                v = storage_v[word][bit_index];
                if (v > zero_written_v + 0.5 * (one_written_v - zero_written_v))
                    v = one_after(v, bitlines[bit_index] ? one_droop_wbl_high_mv_per_us
                                                      : one_droop_wbl_low_mv_per_us, elapsed_us);
                else if (bitlines[bit_index])
                    v = v + zero_rise_wbl_high_mv_per_us * 1e-3 * elapsed_us;
                if (v < zero_written_v)
                    v = zero_written_v;
                storage_v[word][bit_index] = v;
            end
        settled_at = $realtime;
    endtask

    // power-up: unknown charge, taken as empty; the output latches start low
    initial begin
        settled_at = 0;
        for (int word = 0; word < WORDS; word++)
            for (int bit_index = 0; bit_index < BITS; bit_index++)
                storage_v[word][bit_index] = zero_written_v;
        sdata = '0;
        written = '0;
        bitlines = '0;
    end

    // the write bitlines follow the write data; the nodes settle under the old levels first
    always @(wdata) begin
        settle_storage();
        bitlines = wdata;
    end

    // write: the node follows its bitline while the boosted wordline is high and
    // keeps the level it had when the wordline falls
    always @(negedge wwlen[0] or negedge wwlen[1] or negedge wwlen[2] or negedge wwlen[3]
             or negedge wwlen[4] or negedge wwlen[5] or negedge wwlen[6] or negedge wwlen[7]
             or negedge wwlen[8] or negedge wwlen[9] or negedge wwlen[10] or negedge wwlen[11]
             or negedge wwlen[12] or negedge wwlen[13] or negedge wwlen[14] or negedge wwlen[15]) begin
        settle_storage();
        for (int word = 0; word < WORDS; word++)
            if (written[word] && !wwlen[word])
                for (int bit_index = 0; bit_index < BITS; bit_index++)
                    storage_v[word][bit_index] = wdata[bit_index] ? one_written_v : zero_written_v;
        written = wwlen;
    end

    always @(posedge wwlen[0] or posedge wwlen[1] or posedge wwlen[2] or posedge wwlen[3]
             or posedge wwlen[4] or posedge wwlen[5] or posedge wwlen[6] or posedge wwlen[7]
             or posedge wwlen[8] or posedge wwlen[9] or posedge wwlen[10] or posedge wwlen[11]
             or posedge wwlen[12] or posedge wwlen[13] or posedge wwlen[14] or posedge wwlen[15])
        written = written | wwlen;

    // read: the word is the one whose enable is up when RWL rises, and each column's
    // output latch takes its decision after its own access time
    always @(posedge rd) begin
        int word;
        #(rd_to_rwl_ns);
        word = -1;
        settle_storage();
        for (int index = 0; index < WORDS; index++)
            if (rwlen[index])
                word = index;

        for (int bit_index = 0; bit_index < BITS; bit_index++) begin
            real sn_v;
            real input_mv;
            sn_v = (word < 0) ? zero_written_v : storage_v[word][bit_index];
            input_mv = latch_input_mv(sn_v);
            sdata[bit_index] <= #(rwl_to_sae_ns + decision_ns(input_mv))
                                (input_mv > 0.0);
        end
    end

endmodule
