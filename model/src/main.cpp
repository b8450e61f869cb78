// lomvar_model: the Lomvar loop model (plan section 7; model/README.md).
//   lomvar_model --data DIR --out DIR [--task all|cal|bw|relock|drift|jitter|monitor|monchar|calstate|step|selftest]
//                [--from N --to N --state FILE] [--start cal|preset] [--seed S] [--quick]
//                [--tables all|step]   (step: the compare bench's data folder, tasks step and calstate)
//   lomvar_model_saif --data DIR --out DIR --task activity [--saif FILE]
#include <filesystem>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <string>

#include "tasks.hpp"

static void usage() {
    std::fprintf(stderr,
                 "usage: lomvar_model --data DIR --out DIR [--task all|cal|bw|relock|drift|jitter|monitor|monchar|"
                 "calstate|step|selftest|activity] [--from N --to N --state FILE] [--start cal|preset] [--seed S] [--quick]\n"
                 "       [--tables all|step] (step: a data folder with the tables of tasks step and calstate only)\n"
                 "       [--saif FILE] (task activity, lomvar_model_saif only)\n");
}

int main(int argc, char** argv) {
    lomvar::Options opt;
    for (int i = 1; i < argc; ++i) {
        std::string a = argv[i];
        auto val = [&]() -> std::string {
            if (i + 1 >= argc) { usage(); std::exit(2); }
            return argv[++i];
        };
        if (a == "--data") opt.data = val();
        else if (a == "--out") opt.out = val();
        else if (a == "--task") opt.task = val();
        else if (a == "--from") opt.from = std::atoi(val().c_str());
        else if (a == "--to") opt.to = std::atoi(val().c_str());
        else if (a == "--state") opt.state = val();
        else if (a == "--saif") opt.saif = val();
        else if (a == "--start") opt.start = val();
        else if (a == "--quick") opt.quick = true;
        else if (a == "--tables") {
            std::string v = val();
            if (v == "step") opt.step_tables = true;
            else if (v != "all") { usage(); return 2; }
        }
        else if (a == "--seed") opt.seed = std::strtoull(val().c_str(), nullptr, 10);
        else { usage(); return 2; }
    }
    if (opt.data.empty() || opt.out.empty()) { usage(); return 2; }
    try {
        std::filesystem::create_directories(opt.out);
        return lomvar::run_tasks(opt);
    } catch (const std::exception& e) {
        std::fprintf(stderr, "lomvar_model: FAILED: %s\n", e.what());
        return 1;
    }
}
