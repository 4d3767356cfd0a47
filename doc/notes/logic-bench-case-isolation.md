# Logic bench cases that leaned on the one before

The chain model keeps a queue of requests, so answers that a controller has not consumed are still owed when a case ends. Run against the controller without the answer tracking, a double-restart case passed only because answers left from the case before it arrived first. Every case now begins once the chain owes no answer. This adds no cycle when the controller under test consumes every answer.

A RANGE edge after done now starts a trim. With the short settling time, that trim can send a request in the cycle before the controller samples start, and the harness counted it against the new trim (7 measurements). `pulse_start` now clears the count after the edge that takes start.
