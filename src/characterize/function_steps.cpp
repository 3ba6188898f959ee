// Function check step
#include "characterize/function_steps.hpp"

#include "characterize/bench.hpp"
#include "characterize/context.hpp"
#include "common/text.hpp"

#include <cstdio>

namespace pifan::characterize {

void check_functions(const FlowConfig& config, const Paths& paths, int jobs) {
    auto kit = kit::Kit::open(config.kit);
    for (auto& flavour : config.flavours) kit::check_cell_names(kit, config.cells_of(flavour), {flavour}, config.corner);
    for (auto& flavour_name : config.flavours) {
        FlavourContext context(config.kit, config.corner, paths, flavour_name);
        for (double vdd : config.supplies) {
            for (auto& base : config.cells_of(flavour_name)) {
                std::string cell = kit::cell_name(base, context.flavour);
                auto info = describe_cell(context.liberty_of(cell), cell);
                CellBench bench(context.netlist, info, context.models(), vdd, read_thresholds(context.liberty_of(cell)));
                auto states = check_function(bench);
                std::printf("function: %s at %s V: %zu states agree with \"%s\"\n", cell.c_str(),
                            format_number(vdd).c_str(), states.size(), info.outputs[0].function.text().c_str());
            }
        }
    }
}

}  // namespace pifan::characterize
