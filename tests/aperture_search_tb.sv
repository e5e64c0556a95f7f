`timescale 1ns / 1ps

// comparators with a static error that depends on the common mode and an aperture error that
// follows the input's direction, sampled every 100 ns as the stage does
module aperture_search_tb;

    localparam real PI = 3.141592653589793;

    logic sample = 1'b1;
    logic strobe = 1'b0;
    logic [1:14] q = '0;
    logic [23:0] phase;
    logic cm_up, cm_down, done;

    aperture_search dut (.sample, .strobe, .q, .phase, .cm_up, .cm_down, .done);

    real static_mid [3], static_outer [3];
    real mid_low, mid, mid_high, outer_low, outer, outer_high;
    real aperture_mid, aperture_outer, level, theta, common_mode, shift, slope;
    real stamp;
    int n, index;
    bit up;

    function automatic real threshold(input int k);
        return (2.0 * k - 15.0) / 32.0;
    endfunction

    initial begin
        mid_low = 0.0;
        mid = 0.0;
        mid_high = 0.0;
        outer_low = 0.0;
        outer = 0.0;
        outer_high = 0.0;
        aperture_mid = 0.0;
        aperture_outer = 0.0;
        void'($value$plusargs("mid_low=%f", mid_low));
        void'($value$plusargs("mid=%f", mid));
        void'($value$plusargs("mid_high=%f", mid_high));
        void'($value$plusargs("outer_low=%f", outer_low));
        void'($value$plusargs("outer=%f", outer));
        void'($value$plusargs("outer_high=%f", outer_high));
        static_mid = '{mid_low, mid, mid_high};
        static_outer = '{outer_low, outer, outer_high};
        void'($value$plusargs("aperture_mid=%f", aperture_mid));
        void'($value$plusargs("aperture_outer=%f", aperture_outer));

        for (n = 0; n < 200 && !done; n++) begin
            stamp = 50.4 + 100.0 * n;
            #(stamp - $realtime);
            theta = $signed(phase) * 2.0 * PI / 65536.0;
            level = 0.5 * $sin(PI * stamp / 100.0 + theta);
            slope = $cos(PI * stamp / 100.0 + theta);
            up = slope > 0.0;
            common_mode = 0.6 + (cm_up ? 0.03 : 0.0) - (cm_down ? 0.03 : 0.0);
            index = cm_down ? 0 : (cm_up ? 2 : 1);
            for (int k = 1; k <= 14; k++) begin
                if (k >= 4 && k <= 11) shift = static_mid[index] + (up ? aperture_mid : -aperture_mid);
                else shift = static_outer[index] + (up ? aperture_outer : -aperture_outer);
                q[k] = level > threshold(k) + shift * 1e-3;
            end
            $display("sample %0d level %.6f common mode %.3f %s", n + 1, level * 1e3, common_mode,
                     up ? "rising" : "falling");
            sample = 1'b0;
            #9.6;
            strobe = 1'b1;
            #39.4;
            sample = 1'b1;
            strobe = 1'b0;
        end
        $display("conversions %0d done %0d", n, done);
        $finish;
    end

endmodule
