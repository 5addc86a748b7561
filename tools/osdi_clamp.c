/* OSDI model with clamped Newton iterates */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <math.h>
#include <stdbool.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

/*
 * The kit's PSP103 and R3-CMC are compiled without $limit, and ngspice 45
 * evaluates an OSDI device at the last failed Newton iterate after it rejects a
 * step. A runaway iterate on a switching edge then turns into NaN, and every
 * smaller step fails the same way. This library loads the kit's compiled model
 * unchanged and pulls each terminal voltage of an iterate back into the window
 * OSDI_CLAMP_LOW to OSDI_CLAMP_HIGH before the model sees it. A time point is
 * only accepted once the iterates stop moving, so every accepted point lies
 * inside the window and the answer is the model's own.
 *
 * Set OSDI_CLAMP_LOG to a path stem to log each clamp to STEM.MODEL (time,
 * instance, terminal, matrix row, iterate, value given, eval flags), up to
 * OSDI_CLAMP_LOG_LIMIT lines (300) from time OSDI_CLAMP_LOG_FROM (0) on, and
 * each instance's clamp count at exit. OSDI_CLAMP_WATCH=1 logs the iterates
 * outside the window without pulling them back, so the run stays the kit's.
 */

#ifndef ORIGINAL
#error ORIGINAL must name the compiled model of the kit
#endif

typedef struct {
  char **names;
  double *vals;
  char **names_str;
  char **vals_str;
} SimParas;

typedef struct {
  SimParas paras;
  double abstime;
  double *prev_solve;
  double *prev_state;
  double *next_state;
  uint32_t flags;
} SimInfo;

typedef struct {
  char *name;
  char *units;
  char *residual_units;
  uint32_t resist_residual_off;
  uint32_t react_residual_off;
  uint32_t resist_limit_rhs_off;
  uint32_t react_limit_rhs_off;
  bool is_flow;
} Node;

/* leading part of an OSDI 0.4 descriptor, up to eval */
typedef struct {
  char *name;
  uint32_t num_nodes, num_terminals;
  Node *nodes;
  uint32_t num_jacobian_entries;
  void *jacobian_entries;
  uint32_t num_collapsible;
  void *collapsible;
  uint32_t collapsed_offset;
  void *noise_sources;
  uint32_t num_noise_src;
  uint32_t num_params, num_instance_params, num_opvars;
  void *param_opvar;
  uint32_t node_mapping_offset, jacobian_ptr_resist_offset;
  uint32_t num_states, state_idx_off;
  uint32_t bound_step_offset;
  uint32_t instance_size, model_size;
  void *access, *setup_model, *setup_instance;
  uint32_t (*eval)(void *handle, void *inst, void *model, SimInfo *info);
} Descriptor;

uint32_t OSDI_VERSION_MAJOR, OSDI_VERSION_MINOR, OSDI_NUM_DESCRIPTORS, OSDI_DESCRIPTOR_SIZE;
uint32_t OSDI_NATURES_LEN, OSDI_DISCIPLINES_LEN, OSDI_ATTRIBUTES_LEN;
unsigned char OSDI_DESCRIPTORS[8192] __attribute__((aligned(16)));
unsigned char OSDI_NATURES[16384] __attribute__((aligned(16)));
unsigned char OSDI_DISCIPLINES[16384] __attribute__((aligned(16)));
unsigned char OSDI_ATTRIBUTES[16384] __attribute__((aligned(16)));
void (*osdi_log)(void *handle, char *msg, uint32_t level);

static void **original_log;
static uint32_t (*original_eval)(void *, void *, void *, SimInfo *);
static Descriptor *descriptor;
static double clamp_low = -INFINITY, clamp_high = INFINITY;
static long evaluations, clamps;

/* ngspice's handle to eval, which names the instance */
typedef struct {
  uint32_t kind;
  char *name;
} Handle;

typedef struct {
  const char *name;
  long clamps;
  double first_time;
} Tally;

#define TALLY_SIZE 4096
static FILE *log_file;
static long log_limit = 300, logged;
static double log_from;
static bool watch_only;
static Tally tallies[TALLY_SIZE];
static int tally_count;

static void tally(const char *name, double time) {
  for (int i = 0; i < tally_count; i++) {
    if (tallies[i].name == name) {
      tallies[i].clamps++;
      return;
    }
  }
  if (tally_count < TALLY_SIZE) tallies[tally_count++] = (Tally){name, 1, time};
}

/* one line a clamp: time, instance, terminal, matrix row, iterate, value given */
static void log_clamp(void *handle, uint32_t node, uint32_t row, double time, double iterate, double value,
                      uint32_t flags) {
  const char *name = handle ? ((Handle *)handle)->name : "?";

  tally(name, time);
  if (!log_file || time < log_from || logged >= log_limit) return;
  logged++;
  fprintf(log_file, "%.6e %s %s %u %.6e %.6e 0x%x\n", time, name, descriptor->nodes[node].name, row, iterate, value,
          flags);
  fflush(log_file);
}

static uint32_t clamped_eval(void *handle, void *inst, void *model, SimInfo *info) {
  uint32_t *map = (uint32_t *)((char *)inst + descriptor->node_mapping_offset);

  if (original_log) *original_log = (void *)osdi_log;
  evaluations++;

  /* pull the iterate into the window, in the shared solution vector */
  for (uint32_t i = 0; i < descriptor->num_nodes; i++) {
    if (descriptor->nodes[i].is_flow || map[i] == 0) continue;
    double *voltage = &info->prev_solve[map[i]];
    double iterate = *voltage, value;
    if (isnan(iterate)) {
      value = 0.0;
    } else if (iterate < clamp_low) {
      value = clamp_low;
    } else if (iterate > clamp_high) {
      value = clamp_high;
    } else {
      continue;
    }
    clamps++;
    if (!watch_only) *voltage = value;
    log_clamp(handle, i, map[i], info->abstime, iterate, *voltage, info->flags);
  }
  return original_eval(handle, inst, model, info);
}

static void *symbol(void *library, const char *name) {
  void *address = dlsym(library, name);
  if (!address) {
    fprintf(stderr, "osdi_clamp: %s has no %s\n", ORIGINAL, name);
    exit(1);
  }
  return address;
}

__attribute__((constructor)) static void load_original(void) {
  void *library = dlopen(ORIGINAL, RTLD_NOW | RTLD_LOCAL);
  const char *low = getenv("OSDI_CLAMP_LOW");
  const char *high = getenv("OSDI_CLAMP_HIGH");

  if (!library) {
    fprintf(stderr, "osdi_clamp: %s\n", dlerror());
    exit(1);
  }
  if (!low || !high) {
    fprintf(stderr, "osdi_clamp: set OSDI_CLAMP_LOW and OSDI_CLAMP_HIGH\n");
    exit(1);
  }
  clamp_low = atof(low);
  clamp_high = atof(high);

  watch_only = getenv("OSDI_CLAMP_WATCH") && atoi(getenv("OSDI_CLAMP_WATCH"));

  /* open the clamp log */
  /* name the log after the model, so the two libraries keep their own */
  const char *log_stem = getenv("OSDI_CLAMP_LOG");
  if (log_stem) {
    char log_path[4096];
    const char *model = strrchr(ORIGINAL, '/') ? strrchr(ORIGINAL, '/') + 1 : ORIGINAL;
    snprintf(log_path, sizeof log_path, "%s.%.*s", log_stem, (int)strcspn(model, "."), model);
    log_file = fopen(log_path, "w");
    if (!log_file) {
      fprintf(stderr, "osdi_clamp: cannot write %s\n", log_path);
      exit(1);
    }
    if (getenv("OSDI_CLAMP_LOG_LIMIT")) log_limit = atol(getenv("OSDI_CLAMP_LOG_LIMIT"));
    if (getenv("OSDI_CLAMP_LOG_FROM")) log_from = atof(getenv("OSDI_CLAMP_LOG_FROM"));
    fprintf(log_file, "# time instance terminal row iterate value flags\n");
  }

  /* copy the tables that ngspice reads */
  OSDI_VERSION_MAJOR = *(uint32_t *)symbol(library, "OSDI_VERSION_MAJOR");
  OSDI_VERSION_MINOR = *(uint32_t *)symbol(library, "OSDI_VERSION_MINOR");
  if (OSDI_VERSION_MAJOR != 0 || OSDI_VERSION_MINOR != 4) {
    fprintf(stderr, "osdi_clamp: OSDI %u.%u, only 0.4 was tried\n", OSDI_VERSION_MAJOR, OSDI_VERSION_MINOR);
    exit(1);
  }
  OSDI_NUM_DESCRIPTORS = *(uint32_t *)symbol(library, "OSDI_NUM_DESCRIPTORS");
  OSDI_DESCRIPTOR_SIZE = *(uint32_t *)symbol(library, "OSDI_DESCRIPTOR_SIZE");
  if (OSDI_NUM_DESCRIPTORS != 1 || OSDI_DESCRIPTOR_SIZE > sizeof OSDI_DESCRIPTORS) {
    fprintf(stderr, "osdi_clamp: %s holds %u descriptors\n", ORIGINAL, OSDI_NUM_DESCRIPTORS);
    exit(1);
  }
  memcpy(OSDI_DESCRIPTORS, symbol(library, "OSDI_DESCRIPTORS"), OSDI_DESCRIPTOR_SIZE);
  OSDI_NATURES_LEN = *(uint32_t *)symbol(library, "OSDI_NATURES_LEN");
  OSDI_DISCIPLINES_LEN = *(uint32_t *)symbol(library, "OSDI_DISCIPLINES_LEN");
  OSDI_ATTRIBUTES_LEN = *(uint32_t *)symbol(library, "OSDI_ATTRIBUTES_LEN");
  memcpy(OSDI_NATURES, symbol(library, "OSDI_NATURES"), 32 * OSDI_NATURES_LEN);
  memcpy(OSDI_DISCIPLINES, symbol(library, "OSDI_DISCIPLINES"), 40 * OSDI_DISCIPLINES_LEN);
  memcpy(OSDI_ATTRIBUTES, symbol(library, "OSDI_ATTRIBUTES"), 24 * OSDI_ATTRIBUTES_LEN);
  original_log = dlsym(library, "osdi_log");

  /* route evaluation through the clamp */
  descriptor = (Descriptor *)OSDI_DESCRIPTORS;
  original_eval = descriptor->eval;
  descriptor->eval = clamped_eval;
}

static int by_clamps(const void *a, const void *b) {
  long difference = ((const Tally *)b)->clamps - ((const Tally *)a)->clamps;
  return (difference > 0) - (difference < 0);
}

__attribute__((destructor)) static void report(void) {
  fprintf(stderr, "osdi_clamp: %s, %ld evaluations, %ld clamped node voltages\n", ORIGINAL, evaluations, clamps);
  if (!log_file) return;

  /* list the instances by clamp count */
  qsort(tallies, tally_count, sizeof *tallies, by_clamps);
  for (int i = 0; i < tally_count && i < 400; i++)
    fprintf(log_file, "# total %s %ld clamps, first at %.6e\n", tallies[i].name, tallies[i].clamps,
            tallies[i].first_time);
  fclose(log_file);
}
