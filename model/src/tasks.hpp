// The model's tasks (model/README.md, "Tasks"): each prints its figures as `name = number`
// lines on stdout, progress on stderr without an equals sign, and throws on anything that cannot
// run (the caller exits non-zero).
#pragma once
#include <cstdint>
#include <string>

namespace lomvar {

struct Options {
    std::string data, out, task = "all", state;
    std::string saif;   // activity: the SAIF to write (default OUT/lomvar_core.saif)
    // cal: the logic's own start-up (band search, gain normalization) - the signoff figures.
    // preset: the model writes every table row from the corner's tables (model/README.md,
    // "Preset start"), for tests while the logic's calibration is not there; every figure is
    // then printed with the prefix preset_.
    std::string start = "cal";
    int from = 19, to = 20;
    uint64_t seed = 1;
    // monchar: a short version for the ctest (N = 20, three errors, fewer windows); its figures
    // are not the characterization
    bool quick = false;
    // --tables step: the data folder holds only what tasks step and calstate read (Corner::load)
    bool step_tables = false;
};

int run_tasks(const Options& opt);

}  // namespace lomvar
