/* Preloaded into ngspice, it records the largest terminal voltage that any OSDI device sees in any
 * Newton iteration, and writes it out when ngspice exits. */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <math.h>
#include <pthread.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <sys/mman.h>
#include <unistd.h>

/* Leading fields of an OSDI descriptor, the same from version 0.3 to 0.5 */
typedef struct Descriptor {
    char *name;
    uint32_t num_nodes;
    uint32_t num_terminals;
    void *nodes;
    uint32_t num_jacobian_entries;
    void *jacobian_entries;
    uint32_t num_collapsible;
    void *collapsible;
    uint32_t collapsed_offset;
    void *noise_sources;
    uint32_t num_noise_src;
    uint32_t num_params;
    uint32_t num_instance_params;
    uint32_t num_opvars;
    void *param_opvar;
    uint32_t node_mapping_offset;
    uint32_t jacobian_ptr_resist_offset;
    uint32_t num_states;
    uint32_t state_idx_off;
    uint32_t bound_step_offset;
    uint32_t instance_size;
    uint32_t model_size;
    void *access;
    void *setup_model;
    void *setup_instance;
    uint32_t (*eval)(void *handle, void *instance, void *model, void *information);
} Descriptor;

/* Leading fields of OsdiSimInfo */
typedef struct Information {
    char **names;
    double *values;
    char **string_names;
    char **string_values;
    double time;
    double *solution;
} Information;

/* ngspice's handle of an instance */
typedef struct Handle {
    uint32_t kind;
    char *name;
} Handle;

typedef uint32_t (*Evaluation)(void *, void *, void *, void *);

typedef struct Watched {
    Evaluation evaluate;
    uint32_t mapping_offset;
    uint32_t terminals;
} Watched;

#define WATCHED 16
static Watched watched[WATCHED];
static int descriptors;
static double limit = 3.0;
static unsigned long long evaluations, beyond;
static double peak, peak_time;
static char peak_instance[160];
static FILE *events;
static pthread_mutex_t lock = PTHREAD_MUTEX_INITIALIZER;

static const char *instance_name(void *handle)
{
    return handle ? ((Handle *)handle)->name : "unknown";
}

static uint32_t watch(int index, void *handle, void *instance, void *model, void *information)
{
    Watched *device = &watched[index];
    Information *simulation = information;
    uint32_t *mapping = (uint32_t *)((char *)instance + device->mapping_offset);
    double largest = 0;
    for (uint32_t terminal = 0; terminal < device->terminals; terminal++) {
        double level = fabs(simulation->solution[mapping[terminal]]);
        /* a NaN counts as larger than anything */
        if (!(level <= largest))
            largest = level;
    }
    /* ngspice may evaluate devices on several threads */
    pthread_mutex_lock(&lock);
    evaluations++;
    if (!(largest <= limit)) {
        beyond++;
        if (events && beyond <= 100000)
            fprintf(events, "%.12g %.6g %s\n", simulation->time, largest, instance_name(handle));
    }
    if (!(largest <= peak)) {
        peak = largest;
        peak_time = simulation->time;
        snprintf(peak_instance, sizeof peak_instance, "%s", instance_name(handle));
    }
    pthread_mutex_unlock(&lock);
    return device->evaluate(handle, instance, model, information);
}

/* one entry point a descriptor, since eval is not told which descriptor it belongs to */
#define ENTRY(n) \
    static uint32_t evaluate##n(void *h, void *i, void *m, void *s) { return watch(n, h, i, m, s); }
ENTRY(0) ENTRY(1) ENTRY(2) ENTRY(3) ENTRY(4) ENTRY(5) ENTRY(6) ENTRY(7)
ENTRY(8) ENTRY(9) ENTRY(10) ENTRY(11) ENTRY(12) ENTRY(13) ENTRY(14) ENTRY(15)
static Evaluation entries[WATCHED] = {
    evaluate0, evaluate1, evaluate2, evaluate3, evaluate4, evaluate5, evaluate6, evaluate7,
    evaluate8, evaluate9, evaluate10, evaluate11, evaluate12, evaluate13, evaluate14, evaluate15};

static void fail(const char *message)
{
    fprintf(stderr, "newton_watch: %s\n", message);
    exit(70);
}

static void watch_library(void *library)
{
    char *table = dlsym(library, "OSDI_DESCRIPTORS");
    uint32_t *count = dlsym(library, "OSDI_NUM_DESCRIPTORS");
    uint32_t *size = dlsym(library, "OSDI_DESCRIPTOR_SIZE");
    if (!table || !count || !size)
        fail("an OSDI library lacks its descriptor table");
    long page = sysconf(_SC_PAGESIZE);
    for (uint32_t index = 0; index < *count; index++) {
        Descriptor *descriptor = (Descriptor *)(table + (size_t)index * *size);
        if (descriptors == WATCHED)
            fail("too many OSDI descriptors");
        watched[descriptors] = (Watched){descriptor->eval, descriptor->node_mapping_offset,
                                         descriptor->num_terminals};
        /* The table lies in relocated data that the loader made read-only. */
        uintptr_t first = (uintptr_t)&descriptor->eval & ~(uintptr_t)(page - 1);
        if (mprotect((void *)first, 2 * page, PROT_READ | PROT_WRITE))
            fail("the descriptor table cannot be made writable");
        descriptor->eval = entries[descriptors++];
    }
}

void *dlopen(const char *file, int mode)
{
    static void *(*open_library)(const char *, int);
    if (!open_library)
        open_library = (void *(*)(const char *, int))dlsym(RTLD_NEXT, "dlopen");
    void *library = open_library(file, mode);
    size_t length = file ? strlen(file) : 0;
    if (library && length > 5 && !strcmp(file + length - 5, ".osdi"))
        watch_library(library);
    return library;
}

__attribute__((constructor)) static void start(void)
{
    const char *text = getenv("NEWTON_WATCH_LIMIT");
    if (text)
        limit = atof(text);
    text = getenv("NEWTON_WATCH_EVENTS");
    if (text)
        events = fopen(text, "w");
}

__attribute__((destructor)) static void finish(void)
{
    const char *path = getenv("NEWTON_WATCH_REPORT");
    FILE *report = path ? fopen(path, "w") : stderr;
    if (!report)
        return;
    fprintf(report,
            "descriptors = %d\nevaluations = %llu\nlimit_v = %.6g\nbeyond_limit = %llu\n"
            "peak_v = %.9g\npeak_time_s = %.12g\npeak_instance = %s\n",
            descriptors, evaluations, limit, beyond, peak, peak_time,
            peak_instance[0] ? peak_instance : "none");
    if (report != stderr)
        fclose(report);
    if (events)
        fclose(events);
}
