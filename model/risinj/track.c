#include <math.h>

/* Loop.track's cycle, with the same operations in the same order as the Python loop, so that both
   give the same doubles. Build without FMA contraction (-ffp-contract=off). */

enum {
    GM, AMPLITUDE, OMEGA, OFFSET, DRIFT, C1, CT, DECAY, LIMIT, GAIN_U, TAU_SHARE, HALF_SQUARE,
    DETUNING, A0, A1, A2, A3, LOW, HIGH, F_TARGET, REF_PERIOD, HARMONIC, PARAMS
};

enum { THETA, Q, U, HELD };
enum { STATE, SLIPS, FLAGGED };

int track_params(void) { return PARAMS; }

static double corrected_error(double error, const double *before, const double *after, long last)
{
    long low = 0, high = last + 1;

    if (error <= before[0])
        return after[0];
    if (error >= before[last])
        return after[last];
    /* bisect_right */
    while (low < high) {
        long middle = (low + high) / 2;
        if (error < before[middle])
            high = middle;
        else
            low = middle + 1;
    }
    {
        double x0 = before[low - 1], x1 = before[low];
        double y0 = after[low - 1], y1 = after[low];
        return y0 + (y1 - y0) * (error - x0) / (x1 - x0);
    }
}

void track_cycles(long cycles, const double *p, const double *before, const double *after, long points,
                  double *state, long long *counts)
{
    double theta = state[THETA], q = state[Q], u = state[U], held = state[HELD];
    long long lock_state = counts[STATE], slips = counts[SLIPS], flagged = counts[FLAGGED];
    long last = points - 1;
    long index;

    for (index = 0; index < cycles; index++) {
        double new_state = nearbyint(2 * theta);
        double error = -(theta - new_state / 2) / p[F_TARGET];
        double current, v0, clamped, k, f0, settled, integral_u, integral_v;

        if ((long long)new_state != lock_state) {
            slips += llabs((long long)new_state - lock_state);
            lock_state = (long long)new_state;
        }
        held = p[AMPLITUDE] * sin(p[OMEGA] * (error - p[OFFSET]));
        theta = new_state / 2 - corrected_error(error, before, after, last) * p[F_TARGET];

        current = p[GM] * held;
        v0 = (q + p[C1] * u) / p[CT];
        clamped = v0 < p[LOW] ? p[LOW] : v0 > p[HIGH] ? p[HIGH] : v0;
        k = p[A1] + clamped * (2 * p[A2] + 3 * p[A3] * clamped);
        f0 = p[A0] + clamped * (p[A1] + clamped * (p[A2] + p[A3] * clamped)) + k * (v0 - clamped) + p[DETUNING];
        settled = current * p[GAIN_U];
        integral_u = settled * p[REF_PERIOD] + (u - settled) * p[TAU_SHARE];
        integral_v = (q * p[REF_PERIOD] + current * p[HALF_SQUARE] + p[C1] * integral_u) / p[CT];
        theta += f0 * p[REF_PERIOD] + k * (integral_v - v0 * p[REF_PERIOD]) - p[DRIFT] - p[HARMONIC];
        q += current * p[REF_PERIOD];
        u = settled + (u - settled) * p[DECAY];
        if (fabs(q + p[C1] * u) > p[LIMIT] * p[CT])
            flagged++;
    }
    state[THETA] = theta;
    state[Q] = q;
    state[U] = u;
    state[HELD] = held;
    counts[STATE] = lock_state;
    counts[SLIPS] = slips;
    counts[FLAGGED] = flagged;
}
