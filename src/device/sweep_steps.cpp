// Device sweep step
#include "device/sweep_steps.hpp"

#include "common/hash.hpp"
#include "common/pool.hpp"
#include "common/provenance.hpp"
#include "common/text.hpp"
#include "device/sweep.hpp"
#include "kit/kit.hpp"

#include <nlohmann/json.hpp>

#include <cstdio>
#include <filesystem>
#include <map>

namespace pifan::device {

namespace fs = std::filesystem;

void sweep_tables(const std::string& kit_name, const std::string& corner_name, const std::vector<std::string>& flavours,
                  const Paths& paths, int jobs, const std::string& folder, bool coarse, bool force,
                  const std::string& generator) {
    auto kit = kit::Kit::open(kit_name);
    auto corner = kit::corner(corner_name);
    std::string tables = folder.empty() ? paths.tables() : folder;
    std::string deck = paths.decks + "/device_sweep.sp";
    Grid grid = standard_grid();
    if (coarse) {
        grid.vgs = {-1.15, 0.1, 25};
        grid.vds = {-1.15, 0.1, 25};
        grid.vbs = {-1.15, 0.25, 7};
    }

    // Sums that a table's record must hold to be up to date
    std::map<std::string, std::string> sums{{"model_card", sha256_file(kit.model_card(corner))},
                                            {"osdi", sha256_file(kit.osdi())},
                                            {"deck_template", sha256_file(deck)}};
    auto up_to_date = [&](const std::string& path) {
        std::string record_path = Provenance::record_path(path);
        if (!fs::exists(path) || !fs::exists(record_path)) return false;
        auto record = Provenance::read(record_path);
        if (!record.contains("inputs") || !record.contains("grid")) return false;
        if (record.value("swept_fins", 0) != kSweepFins) return false;
        for (auto& [role, sum] : sums) {
            bool found = false;
            for (auto& input : record["inputs"])
                found = found || (input.value("role", "") == role && input.value("sha256", "") == sum);
            if (!found) return false;
        }
        auto axis = [](const Axis& a) { return nlohmann::json{{"start", a.start}, {"step", a.step}, {"count", a.count}}; };
        return record["grid"] == nlohmann::json{{"vgs", axis(grid.vgs)}, {"vds", axis(grid.vds)}, {"vbs", axis(grid.vbs)}};
    };

    std::vector<SweepRequest> requests;
    for (auto& name : flavours) {
        auto& flavour = kit::flavour(name);
        for (auto [device, polarity] : {std::pair<std::string, int>{flavour.nmos, 1}, {flavour.pmos, -1}}) {
            std::string path = table_path(tables, corner, device);
            if (!force && up_to_date(path)) {
                std::printf("sweep: %s is up to date\n", path.c_str());
                continue;
            }
            requests.push_back({device, polarity, corner, grid});
        }
    }
    fs::create_directories(tables);
    std::printf("sweep: %zu device tables at %s on %d workers\n", requests.size(), corner.name.c_str(),
                worker_count(jobs));
    run_pool(static_cast<int>(requests.size()), worker_count(jobs), "sweep", [&](int job, int worker) {
        auto& request = requests[job];
        std::string run = paths.runs() + "/worker" + std::to_string(worker) + "/sweep_" + request.device;
        auto table = sweep_device(kit, request, deck, run);
        table.provenance["generator"] = generator;
        std::string path = table_path(tables, corner, request.device);
        table.save(path);
        write_file(Provenance::record_path(path), table.provenance.dump(2) + "\n");
    });
}

}  // namespace pifan::device
