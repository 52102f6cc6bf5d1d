// Passing run tracker

module run_tracker (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       clear,
  input  logic       sample,
  input  logic       pass,
  input  logic [7:0] code,
  input  logic       last,
  input  logic       allow_cut,
  output logic       found,
  output logic [7:0] centre
);

  logic       first, in_run, run_cut;
  logic [7:0] run_start;
  logic [8:0] best_width;

  // Width and centre of a run that ends at this sample. A later run must be wider by more than an
  // eighth to replace the one kept, so that of windows one UI apart, which differ by a code or two,
  // the shorter delay and its smaller errors are kept.
  logic       run_ends;
  logic [7:0] run_end;
  logic [8:0] run_width;
  logic       run_counts;
  logic       run_wider;
  always_comb begin
    run_ends   = in_run && (!pass || last);
    run_end    = pass ? code : code - 1'b1;
    run_width  = {1'b0, run_end} - {1'b0, run_start} + 1'b1;
    run_counts = allow_cut || (!run_cut && !pass);
    run_wider  = run_width > best_width + (best_width >> 3);
  end

  // A run that starts at the first code or ends at the last is cut by the sweep.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      first      <= 1'b1;
      in_run     <= 1'b0;
      run_cut    <= 1'b0;
      run_start  <= '0;
      best_width <= '0;
      found      <= 1'b0;
      centre     <= '0;
    end else if (clear) begin
      first      <= 1'b1;
      in_run     <= 1'b0;
      run_cut    <= 1'b0;
      best_width <= '0;
      found      <= 1'b0;
    end else if (sample) begin
      first <= 1'b0;

      if (pass && !in_run && !last) begin
        in_run    <= 1'b1;
        run_start <= code;
        run_cut   <= first;
      end else if (pass && !in_run && last && allow_cut && best_width == 0) begin
        found  <= 1'b1;
        centre <= code;
        best_width <= 9'd1;
      end

      if (run_ends) begin
        in_run <= 1'b0;
        if (run_counts && run_wider) begin
          best_width <= run_width;
          found      <= 1'b1;
          centre     <= 8'((({1'b0, run_start} + {1'b0, run_end}) >> 1));
        end
      end
    end

endmodule
