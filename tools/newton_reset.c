/* Runaway iterate reset */

/*
 * Preload into ngspice to count, or reset, Newton iterates that leave the
 * circuit's range. Build and run:
 *
 *   gcc -O2 -shared -fPIC -o libnewton_reset.so tools/newton_reset.c -ldl -lm
 *   UNKNOWNS=1730 RESET=1 LD_PRELOAD=$PWD/libnewton_reset.so ngspice -b run.sp
 *
 * UNKNOWNS must be exactly the number of node voltages and branch currents
 * (count the voltage and current vectors that `display` lists after a short
 * `save all` run), because the solution vectors are copied and written up to
 * that index. A diagnostic aid for doc/failures.rst; nothing in CI uses it.
 */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <math.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <sys/mman.h>

typedef uint32_t (*eval_function)(void *, void *, void *, void *);

static eval_function library_eval[8];
static int library_count = 0;
static double accepted[200000];
static uint32_t unknowns = 0;
static int reset = 0;
static double last_time = -1;
static void *last_solution = 0;
static long runaway_count = 0;

/* check the solution once at the start of every load pass */
static void check_pass(void *info)
{
    double *solution = *(double **)((char *)info + 40);
    double time = *(double *)((char *)info + 32);
    int wild = 0;

    if (time == last_time && solution == last_solution)
        return;

    /* a later time point starts from the solution just accepted */
    if (time > last_time)
        for (uint32_t k = 0; k <= unknowns; k++)
            accepted[k] = solution[k];

    /* flag any unknown beyond 1 kV or not a number */
    for (uint32_t k = 1; k <= unknowns; k++)
        if (!(fabs(solution[k]) < 1e3))
            wild = 1;

    /* reset a runaway iterate to the last accepted solution */
    if (wild) {
        runaway_count++;
        if (runaway_count <= 100)
            fprintf(stderr, "newton_reset: runaway iterate at %.12g s%s\n", time,
                    reset ? ", reset" : "");
        if (reset)
            for (uint32_t k = 0; k <= unknowns; k++)
                solution[k] = accepted[k];
    }

    last_time = time;
    last_solution = solution;
}

#define WRAP(i) \
    static uint32_t wrap##i(void *handle, void *instance, void *model, void *info) \
    { \
        check_pass(info); \
        return library_eval[i](handle, instance, model, info); \
    }
WRAP(0) WRAP(1) WRAP(2) WRAP(3) WRAP(4) WRAP(5) WRAP(6) WRAP(7)
static eval_function wrappers[8] = {wrap0, wrap1, wrap2, wrap3, wrap4, wrap5, wrap6, wrap7};

/* patch the eval entry of each OSDI descriptor as ngspice loads it */
void *dlopen(const char *file, int flags)
{
    static void *(*real_dlopen)(const char *, int) = 0;
    void *handle;

    if (!real_dlopen)
        real_dlopen = dlsym(RTLD_NEXT, "dlopen");
    handle = real_dlopen(file, flags);
    if (handle && file && strstr(file, ".osdi") && library_count < 8) {
        void *eval = dlsym(handle, "eval_0");
        char *descriptor = dlsym(handle, "OSDI_DESCRIPTORS");
        if (eval && descriptor)
            for (int offset = 0; offset < 8192; offset += 8) {
                void **entry = (void **)(descriptor + offset);
                if (*entry == eval) {
                    uintptr_t page = (uintptr_t)entry & ~4095UL;
                    mprotect((void *)page, 8192, PROT_READ | PROT_WRITE);
                    library_eval[library_count] = (eval_function)eval;
                    *entry = (void *)wrappers[library_count];
                    break;
                }
            }
        library_count++;
    }
    return handle;
}

/* read the settings before the run */
__attribute__((constructor)) static void start(void)
{
    char *text = getenv("UNKNOWNS");

    unknowns = text ? (uint32_t)atoi(text) : 0;
    if (unknowns >= sizeof accepted / sizeof accepted[0]) {
        fprintf(stderr, "newton_reset: UNKNOWNS too large\n");
        exit(1);
    }
    if (!unknowns) {
        fprintf(stderr, "newton_reset: set UNKNOWNS\n");
        exit(1);
    }
    reset = getenv("RESET") && atoi(getenv("RESET"));
}

/* report the total */
__attribute__((destructor)) static void finish(void)
{
    fprintf(stderr, "newton_reset: %ld runaway iterates%s\n", runaway_count,
            reset ? ", each reset" : "");
}
