# Serializer: transmission gate pin order

The first netlist of the latch and the mux wrote each pass transistor as input, output, gate, so the clock landed on a source terminal. The clock nets loaded each other through the channels and sat between the rails, and out stayed low. The kit's MOSFETs take drain, gate, source, body, and the pass devices were rewritten in that order.
