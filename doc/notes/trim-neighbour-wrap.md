# Neighbour comparison past code 15

With err positive at every code, the successive approximation ends at code 15. A controller that then compares code 15 with its upper neighbour steps to code 16, which is code 0 in four bits, measures there and steps back. On a monotonic curve code 0 lags far more than code 15, so the comparison keeps code 15 and the trimmed code comes out right. The all-positive case alone therefore cannot see the slip.

The controller goes on to the upper neighbour only below code 15. The logic bench watches every code change and counts a step from 15 to 0 or from 0 to 15 as a violation, so the slip is caught by its path and not only by its result.
