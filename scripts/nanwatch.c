// preloaded into a hand run of ngspice, prints from NANWATCH_AFTER seconds on the newton iterations
// of each time point and the osdi instances evaluated beyond NANWATCH_LIMIT volts or at a non-finite
// value (NANWATCH_MAX lines from the first non-finite one)
#define _GNU_SOURCE
#include <dlfcn.h>
#include <math.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <sys/mman.h>
#include <unistd.h>

// osdi 0.3 prefix of the descriptor, x86-64
#define DESCRIPTOR_NUM_NODES 8
#define DESCRIPTOR_NODES 16
#define DESCRIPTOR_NODE_MAPPING 96
#define DESCRIPTOR_EVAL 152
#define SIM_INFO_ABSTIME 32
#define SIM_INFO_PREV_SOLVE 40
#define HANDLE_NAME 8
#define HISTORY 30000
#define LINE 1024

typedef uint32_t (*eval_fn)(void *, void *, void *, void *);

struct osdi_node {
    char *name, *units, *residual_units;
    uint32_t resist_residual_off, react_residual_off, resist_limit_rhs_off, react_limit_rhs_off;
    _Bool is_flow;
};

struct library {
    eval_fn eval;
    uint32_t mapping_offset, num_nodes;
    struct osdi_node *nodes;
};

#define LIBRARIES 4
static struct library libraries[LIBRARIES];
static int library_count;
static double limit = 3.0, after = 0.0;
static long max_lines = 40, lines_after;
static char history[HISTORY][LINE];
static long history_count;
static int seen_nonfinite;
static void *first_instance;
static double point_time = -1.0;
static long point_iteration;

static void flush_history(void)
{
    long start = history_count > HISTORY ? history_count - HISTORY : 0;
    fprintf(stderr, "NANWATCH --- %ld iterates beyond %g V before the first non-finite one\n",
            history_count - start, limit);
    for (long k = start; k < history_count; k++)
        fprintf(stderr, "%s\n", history[k % HISTORY]);
    fprintf(stderr, "NANWATCH --- first non-finite\n");
}

static uint32_t watched_eval(int index, void *handle, void *instance, void *model, void *info)
{
    struct library *library = &libraries[index];
    uint32_t mapping_offset = library->mapping_offset, num_nodes = library->num_nodes;
    struct osdi_node *nodes = library->nodes;
    double *solve = *(double **)((char *)info + SIM_INFO_PREV_SOLVE);
    double time = *(double *)((char *)info + SIM_INFO_ABSTIME);
    uint32_t *mapping = (uint32_t *)((char *)instance + mapping_offset);
    const char *name = *(char **)((char *)handle + HANDLE_NAME);

    // the first instance opens every newton iteration
    if (!first_instance)
        first_instance = instance;
    if (instance == first_instance) {
        if (time != point_time) {
            if ((after > 0 && point_time >= after) || seen_nonfinite)
                fprintf(stderr, "NANWATCH point t=%.12e iterations %ld\n", point_time, point_iteration);
            point_time = time;
            point_iteration = 0;
        }
        point_iteration++;
    }

    int beyond = 0, nonfinite = 0;
    for (uint32_t i = 0; i < num_nodes; i++) {
        double v = solve[mapping[i]];
        if (!isfinite(v))
            nonfinite = 1;
        else if (fabs(v) > limit)
            beyond = 1;
    }
    uint32_t flags = library->eval(handle, instance, model, info);
    for (uint32_t i = 0; i < num_nodes; i++) {
        if (nodes[i].resist_residual_off == UINT32_MAX)
            continue;
        if (!isfinite(*(double *)((char *)instance + nodes[i].resist_residual_off)))
            nonfinite = 1;
    }
    if (!(beyond || nonfinite) || time < after)
        return flags;

    char line[LINE];
    int length = snprintf(line, sizeof line, "NANWATCH t=%.12e it=%ld %s%s", time, point_iteration, name,
                          nonfinite ? " NONFINITE" : "");
    for (uint32_t i = 0; i < num_nodes && length < LINE - 40; i++)
        length += snprintf(line + length, sizeof line - length, " %s=%.4g", nodes[i].name, solve[mapping[i]]);

    if (!nonfinite && !seen_nonfinite) {
        memcpy(history[history_count % HISTORY], line, LINE);
        history_count++;
        return flags;
    }
    if (!seen_nonfinite) {
        seen_nonfinite = 1;
        flush_history();
    }
    if (lines_after < max_lines) {
        lines_after++;
        fprintf(stderr, "%s\n", line);
    }
    return flags;
}

#define WRAPPER(n) \
    static uint32_t watched_eval_##n(void *handle, void *instance, void *model, void *info) \
    { \
        return watched_eval(n, handle, instance, model, info); \
    }
WRAPPER(0)
WRAPPER(1)
WRAPPER(2)
WRAPPER(3)
static eval_fn wrappers[LIBRARIES] = {watched_eval_0, watched_eval_1, watched_eval_2, watched_eval_3};

void *dlopen(const char *file, int mode)
{
    static void *(*real_dlopen)(const char *, int);
    if (!real_dlopen)
        real_dlopen = (void *(*)(const char *, int))dlsym(RTLD_NEXT, "dlopen");
    void *library = real_dlopen(file, mode);
    if (!library || !file || !strstr(file, ".osdi") || library_count == LIBRARIES)
        return library;

    char *setting;
    if ((setting = getenv("NANWATCH_LIMIT")))
        limit = atof(setting);
    if ((setting = getenv("NANWATCH_AFTER")))
        after = atof(setting);
    if ((setting = getenv("NANWATCH_MAX")))
        max_lines = atol(setting);

    char *descriptor = dlsym(library, "OSDI_DESCRIPTORS");
    uint32_t *count = dlsym(library, "OSDI_NUM_DESCRIPTORS");
    void *eval = dlsym(library, "eval_0");
    if (!descriptor || !count || *count != 1 || !eval || *(void **)(descriptor + DESCRIPTOR_EVAL) != eval) {
        fprintf(stderr, "NANWATCH: %s does not have the expected descriptor layout\n", file);
        exit(2);
    }
    struct library *watched = &libraries[library_count];
    watched->num_nodes = *(uint32_t *)(descriptor + DESCRIPTOR_NUM_NODES);
    watched->nodes = *(struct osdi_node **)(descriptor + DESCRIPTOR_NODES);
    watched->mapping_offset = *(uint32_t *)(descriptor + DESCRIPTOR_NODE_MAPPING);
    watched->eval = (eval_fn)eval;

    long page = sysconf(_SC_PAGESIZE);
    uintptr_t slot = (uintptr_t)(descriptor + DESCRIPTOR_EVAL);
    if (mprotect((void *)(slot & ~(uintptr_t)(page - 1)), page, PROT_READ | PROT_WRITE) != 0) {
        perror("NANWATCH: mprotect");
        exit(2);
    }
    *(void **)slot = (void *)wrappers[library_count];
    library_count++;
    fprintf(stderr, "NANWATCH armed on %s: %u nodes, limit %g V\n", file, watched->num_nodes, limit);
    return library;
}
