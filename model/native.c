/* Modulator and cycle loop in C */

#include <math.h>
#include <stdint.h>

#define WIDTH 20
#define RESIDUE_MASK ((1LL << WIDTH) - 1)
#define MID_SCALE (1LL << (WIDTH - 1))
#define SCALE_SHIFT 12

/* Clip a scaled error to the residue range */
static int64_t clip(int64_t value)
{
    return value < 0 ? 0 : value > RESIDUE_MASK ? RESIDUE_MASK : value;
}

/* Step the time-variant MASH-111 from reset, the arithmetic of modulator.run */
void mash_run(int64_t frac, int64_t count, int plain, const int8_t *signs, int64_t *y)
{
    int64_t residue1 = 0, residue2 = 0, residue3 = 0;
    int64_t term1_last = 0, term1_before = 0;
    int64_t carry2_last = 0, carry3_last = 0, carry3_before = 0;

    for (int64_t n = 0; n < count; n++) {
        /* Stage 1 takes back its term of two cycles ago */
        int64_t sum1 = frac - term1_before + residue1;
        int64_t error1 = sum1 & RESIDUE_MASK;

        /* Stages 2 and 3 on the unscaled errors */
        int64_t sum2 = error1 + residue2;
        int64_t error2 = sum2 & RESIDUE_MASK;
        int64_t sum3 = error2 + residue3;
        int64_t error3 = sum3 & RESIDUE_MASK;
        int64_t carry2 = sum2 >> WIDTH;
        int64_t carry3 = sum3 >> WIDTH;

        /* Combine carries through (1 - z^-1) and (1 - z^-1)^2 */
        y[n] = (sum1 >> WIDTH) + carry2 - carry2_last + carry3 - 2 * carry3_last + carry3_before;

        /* Store the scaled errors */
        residue1 = clip(error1 + signs[3 * n] * ((error1 - MID_SCALE) >> SCALE_SHIFT));
        residue2 = clip(error2 + signs[3 * n + 1] * ((error2 - MID_SCALE) >> SCALE_SHIFT));
        residue3 = clip(error3 + signs[3 * n + 2] * ((error3 - MID_SCALE) >> SCALE_SHIFT));
        term1_before = term1_last;
        term1_last = plain ? 0 : residue1 - error1;
        carry2_last = carry2;
        carry3_before = carry3_last;
        carry3_last = carry3;
    }
}

/* Step the loop once a reference cycle, the arithmetic of spurs.cycle_loop */
/* Divisions are taken as products with reciprocals found once, which keeps the long records fast. */
void cycle_loop(int64_t cycles, const double *excess, double f0, double kv, double delay, double period,
                int64_t mode_count, const double *residues, const double *poles, const int8_t *integrating,
                const double *decay, const double *area, double direct, int64_t point_count, const double *points,
                const double *charges, double *offsets, double *phases, double *modes)
{
    double first = points[0], last = points[point_count - 1], step = points[1] - points[0];
    double per_f0 = 1.0 / f0, per_step = 1.0 / step;
    double per_pole[mode_count];
    double psi = 0.0;

    for (int64_t i = 0; i < mode_count; i++)
        per_pole[i] = integrating[i] ? 0.0 : 1.0 / poles[i];

    for (int64_t n = 0; n < cycles; n++) {
        double offset = (excess[n] - psi) * per_f0;
        double charge;
        offsets[n] = offset;
        phases[n] = psi;

        /* Charge from the curve, linear between breakpoints and held at its ends */
        if (offset <= first) {
            charge = charges[0];
        } else if (offset >= last) {
            charge = charges[point_count - 1];
        } else {
            int64_t k = (int64_t)((offset - first) * per_step);
            if (k > point_count - 2)
                k = point_count - 2;
            double weight = (offset - points[k]) * per_step;
            charge = charges[k] + weight * (charges[k + 1] - charges[k]);
        }

        /* Advance the modes over the period with the charge landing at its instant */
        double lag = (offset > 0.0 ? offset : 0.0) + delay;
        if (lag > period)
            lag = period;
        double remain = period - lag;
        double gained = direct * charge;
        for (int64_t i = 0; i < mode_count; i++) {
            double r = residues[i] * charge;
            if (integrating[i]) {
                gained += modes[i] * period + r * remain;
                modes[i] += r;
            } else {
                double tail = exp(poles[i] * remain);
                gained += modes[i] * area[i] + r * (tail - 1) * per_pole[i];
                modes[i] = modes[i] * decay[i] + r * tail;
            }
        }
        psi += kv * gained;
    }
}
