/* Finds where an ngspice transient first makes a NaN with OSDI models.
 *
 * Preloaded into ngspice, it wraps the eval function of every OSDI library that ngspice
 * loads, traps floating-point invalid, divide-by-zero and overflow, and prints the instance
 * being evaluated with its terminal voltages. From NAN_TRACE_T seconds on it also prints every
 * evaluation whose terminal voltage leaves -3 V to 3 V, which shows the Newton iterate that
 * runs away before the NaN.
 *
 *   gcc -O1 -shared -fPIC -o build/nan_trace.so flow/nan_trace.c -ldl
 *   NAN_TRACE=1 NAN_TRACE_T=1.29e-4 LD_PRELOAD=$PWD/build/nan_trace.so ngspice -b run.sp
 */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <execinfo.h>
#include <signal.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <sys/mman.h>
#include <sys/time.h>
#include <ucontext.h>
#include <unistd.h>

/* OSDI 0.3 descriptor, up to the fields used here */
typedef struct {
    char *name;
    uint32_t num_nodes, num_terminals;
    void *nodes;
    uint32_t num_jacobian_entries;
    void *jacobian_entries;
    uint32_t num_collapsible;
    void *collapsible;
    uint32_t collapsed_offset;
    void *noise_sources;
    uint32_t num_noise_src, num_params, num_instance_params, num_opvars;
    void *param_opvar;
    uint32_t node_mapping_offset;
} Descriptor;

typedef struct {
    char **names;
    double *vals;
    char **names_str;
    char **vals_str;
    double abstime;
    double *prev_solve;
    double *prev_state;
    double *next_state;
    uint32_t flags;
} SimInfo;

typedef uint32_t (*EvalFn)(void *, void *, const void *, const void *);

#define LIBRARIES 8
static EvalFn original[LIBRARIES];
static Descriptor *descriptors[LIBRARIES];
static int libraries;

static void *current_handle, *current_instance;
static const SimInfo *current_info;
static int current_library = -1;
static long events, wild_lines;
static long max_events = 20, max_wild = 400;
static double wild_after = 1e99;

static const char *instance_name(void *handle)
{
    return handle ? *(char **)((char *)handle + 8) : "-";
}

static void print_terminals(int library, void *instance, const SimInfo *info)
{
    char line[128];
    Descriptor *d = descriptors[library];
    uint32_t *map = (uint32_t *)((char *)instance + d->node_mapping_offset);
    for (uint32_t k = 0; k < d->num_terminals; k++) {
        int n = snprintf(line, sizeof line, " %.6g", info->prev_solve[map[k]]);
        write(2, line, n);
    }
    write(2, "\n", 1);
}

static void check_iterate(int library, void *handle, void *instance, const SimInfo *info)
{
    if (info->abstime < wild_after || wild_lines >= max_wild)
        return;
    Descriptor *d = descriptors[library];
    uint32_t *map = (uint32_t *)((char *)instance + d->node_mapping_offset);
    for (uint32_t k = 0; k < d->num_terminals; k++) {
        double v = info->prev_solve[map[k]];
        if (!(v > -3.0 && v < 3.0)) {
            char line[256];
            int n = snprintf(line, sizeof line, "nan_trace: wild t=%.9g %s:", info->abstime,
                             instance_name(handle));
            write(2, line, n);
            print_terminals(library, instance, info);
            wild_lines++;
            return;
        }
    }
}

#define WRAPPER(k)                                                                      \
    static uint32_t wrapper##k(void *h, void *i, const void *m, const void *s)         \
    {                                                                                   \
        check_iterate(k, h, i, s);                                                      \
        current_handle = h, current_instance = i, current_info = s, current_library = k; \
        uint32_t result = original[k](h, i, m, s);                                      \
        current_handle = 0, current_library = -1;                                       \
        return result;                                                                  \
    }
WRAPPER(0) WRAPPER(1) WRAPPER(2) WRAPPER(3) WRAPPER(4) WRAPPER(5) WRAPPER(6) WRAPPER(7)
static EvalFn wrappers[LIBRARIES] = {wrapper0, wrapper1, wrapper2, wrapper3,
                                     wrapper4, wrapper5, wrapper6, wrapper7};

/* swap the eval pointer in each descriptor table as ngspice looks it up */
void *dlsym(void *handle, const char *symbol)
{
    static void *(*real_dlsym)(void *, const char *);
    if (!real_dlsym)
        real_dlsym = dlvsym(RTLD_NEXT, "dlsym", "GLIBC_2.34");
    if (!real_dlsym)
        real_dlsym = dlvsym(RTLD_NEXT, "dlsym", "GLIBC_2.2.5");
    void *result = real_dlsym(handle, symbol);
    if (!result || strcmp(symbol, "OSDI_DESCRIPTORS") || libraries >= LIBRARIES)
        return result;
    void *eval = real_dlsym(handle, "eval_0");
    void **slots = result;
    for (int k = 0; eval && k < 64; k++) {
        if (slots[k] != eval)
            continue;
        long page = sysconf(_SC_PAGESIZE);
        mprotect((void *)((uintptr_t)&slots[k] & ~(uintptr_t)(page - 1)), 2 * page,
                 PROT_READ | PROT_WRITE);
        descriptors[libraries] = result;
        original[libraries] = (EvalFn)eval;
        slots[k] = (void *)wrappers[libraries];
        libraries++;
        break;
    }
    return result;
}

static void on_fpe(int signal, siginfo_t *info, void *context)
{
    ucontext_t *uc = context;
    if (++events <= max_events) {
        char line[256];
        int n = snprintf(line, sizeof line, "nan_trace: fpe code %d in %s", info->si_code,
                         instance_name(current_handle));
        write(2, line, n);
        if (current_library >= 0) {
            n = snprintf(line, sizeof line, " t=%.9g:", current_info->abstime);
            write(2, line, n);
            print_terminals(current_library, current_instance, current_info);
        } else {
            void *frames[8];
            write(2, "\n", 1);
            backtrace_symbols_fd(frames, backtrace(frames, 8), 2);
        }
    }
    /* mask the traps so the instruction completes; the timer below arms them again */
    uc->uc_mcontext.fpregs->mxcsr |= 0x1f80;
    uc->uc_mcontext.fpregs->mxcsr &= ~0x3fu;
}

static void on_timer(int signal, siginfo_t *info, void *context)
{
    ucontext_t *uc = context;
    uc->uc_mcontext.fpregs->mxcsr &= ~0x3fu;
    uc->uc_mcontext.fpregs->mxcsr &= ~((1u << 7) | (1u << 9) | (1u << 10));
}

__attribute__((constructor)) static void start(void)
{
    if (!getenv("NAN_TRACE"))
        return;
    if (getenv("NAN_TRACE_T"))
        wild_after = atof(getenv("NAN_TRACE_T"));
    struct sigaction fpe = {0}, timer = {0};
    fpe.sa_sigaction = on_fpe;
    fpe.sa_flags = SA_SIGINFO;
    sigaction(SIGFPE, &fpe, 0);
    timer.sa_sigaction = on_timer;
    timer.sa_flags = SA_SIGINFO | SA_RESTART;
    sigaction(SIGPROF, &timer, 0);
    struct itimerval every_ms = {{0, 1000}, {0, 1000}};
    setitimer(ITIMER_PROF, &every_ms, 0);
}
