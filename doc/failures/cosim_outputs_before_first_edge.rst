Logic outputs read zero before the first clock edge
===================================================

In the first d_cosim run the trim code read 0 and isolate read low from time zero until the first rising edge of clk, although en was low and the reset state is trim = 16 with isolate high. d_cosim starts every output at logic zero and updates it only after the logic has seen an input change, and the asynchronous reset of cal_ctrl acts on an edge of en, which a signal that starts low never has.

The reset state is reached at the first clock edge, about 0.3 ns after it at the buffered outputs. Every deck must therefore start the clock before en rises and must not judge the logic outputs before the first clock edge. A reset test in an event simulator must drive en low at time zero by an assignment (an x to 0 transition), not by a variable initialiser.
