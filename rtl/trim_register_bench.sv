`timescale 1ps / 1ps

module trim_register_bench;

    logic       clock;
    logic       reset_n;
    logic       load;
    logic [2:0] data;
    wire        trim0;
    wire        trim1;
    wire        trim2;

    trim_register dut (
        .clock(clock),
        .reset_n(reset_n),
        .load(load),
        .data(data),
        .trim0(trim0),
        .trim1(trim1),
        .trim2(trim2)
    );

    // vector values -1 and -2 drive x and z
    function automatic logic bit_level(input integer value);
        case (value)
            -1: bit_level = 1'bx;
            -2: bit_level = 1'bz;
            default: bit_level = value[0];
        endcase
    endfunction

    function automatic logic [2:0] code_level(input integer value);
        case (value)
            -1: code_level = 3'bxxx;
            -2: code_level = 3'bzzz;
            default: code_level = value[2:0];
        endcase
    endfunction

    string  vector_path;
    string  result_path;
    integer vectors;
    integer results;
    integer delay;
    integer signal;
    integer value;
    integer samples;

    initial begin
        if (!$value$plusargs("vectors=%s", vector_path) || !$value$plusargs("results=%s", result_path))
            $fatal(1, "usage: vvp bench +vectors=FILE +results=FILE");
        vectors = $fopen(vector_path, "r");
        results = $fopen(result_path, "w");
        if (vectors == 0 || results == 0)
            $fatal(1, "cannot open %0s or %0s", vector_path, result_path);

        samples = 0;
        while ($fscanf(vectors, " %d %c %d", delay, signal, value) == 3) begin
            #(delay);
            case (signal)
                "c": clock = bit_level(value);
                "r": reset_n = bit_level(value);
                "l": load = bit_level(value);
                "d": data = code_level(value);
                "s": begin
                    $fdisplay(results, "%0t %b%b%b", $time, trim2, trim1, trim0);
                    samples = samples + 1;
                end
                default: $fatal(1, "unknown signal '%c' in %0s", signal, vector_path);
            endcase
        end

        if (!$feof(vectors))
            $fatal(1, "unreadable line in %0s after %0d samples", vector_path, samples);
        $fdisplay(results, "end %0d", samples);
        $fclose(results);
        $finish;
    end

endmodule
