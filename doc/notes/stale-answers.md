# Answers to abandoned requests

The demodulator answers every request once, in order, and with no bound on its latency, which is about 40 µs (400 clock cycles) when it averages 20 cycles at 500 kHz. That is longer than the settling time of 200 cycles. The first controller took the first err_valid after each request, so an answer to a request abandoned by a restart arrived in the next wait and was used as the measurement of the new code. In the logic bench, with the typical curve, a start 5 cycles after the second request and 250 cycles of latency ended that controller's trim at code 8 instead of 6.

Discarding only the next err_valid after an abandoned request, with the new request already sent, was tried first and failed the lost-answer case of the logic bench. When the lost request is retried, the retry's own answer is thrown away as the stale one. The controller then takes the next pulse in the same wait, which is a stray when the demodulator is idle.

The controller now holds its next request while an abandoned request still owes its answer. It throws that answer away when it comes, or counts it as lost one timeout (1000 cycles) after the settling time. The first pulse in a wait is therefore always the answer to its own request. A lost answer costs one timeout and one wait for it (about 2,200 cycles). An answer later than twice the timeout plus the settling time is still taken as the answer to the retry, so the demodulator must answer within 220 µs.
