* Rectifier gate pulses for the transient benches: 13.56 MHz (73.75 ns period), high from the
* middle of one edge to the middle of the next for 36.875 ns, edges of 1.6 ns from 10 to 90 %
* (the 10 to 90 % time of a 2 ns ramp). Each edge is a tanh of a sine, so the waveform has no
* corner and the source sets no breakpoint: ngspice steps through a period by its error control
* alone, about 14 accepted points a period against about 41 for a PULSE source, whose four
* breakpoints a period each cut the next step to a tenth of the edge.
*
* pulse_phase(t0, n) runs from 0 to 1: n periods, the first rising edge centred 1 ns after t0
* (as PULSE(0 1 t0 2n 2n 34.87n 73.75n n)). Its window opens and closes a quarter period before
* a rising edge, in the middle of the low phase, where the phase is about 1e-14, so no pulse is
* cut short and a closed window costs no steps. n = 1e6 runs to the end of any bench.
.func pulse_phase(t0, n) {u(time - t0 + 17.4375n) * u(t0 - 17.4375n + n*73.75n - time)
+ * 0.5*(1 + tanh(sin(6.283185307*(time - t0 - 1n)/73.75n)/0.062))}

* Trapezoidal steps of a few nanoseconds ring, point to point, on nodes whose time constant is
* far shorter, such as the gate input behind its 1 kohm (vg1 up to 0.12 V past the rails at the
* default xmu of 0.5 in the charge run at tt, 21 mV at 0.45). Breakpoints used to stop it,
* because ngspice takes a backward Euler step after each. xmu = 0.1 damps the trapezoidal rule
* towards backward Euler, which leaves vg1 within 1 mV of the rails.
.option xmu=0.1
