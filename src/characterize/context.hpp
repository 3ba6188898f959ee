// Kit files, tables and netlist of one flavour
#pragma once

#include "common/paths.hpp"
#include "device/library.hpp"
#include "kit/kit.hpp"
#include "kit/liberty_reader.hpp"
#include "netlist/netlist.hpp"
#include "solver/solver.hpp"

#include <map>
#include <string>

namespace pifan::characterize {

// What one flavour needs: kit files, device tables and the parsed netlist
struct FlavourContext {
    kit::Kit kit;
    kit::Corner corner;
    kit::Flavour flavour;
    device::DeviceSet devices;
    netlist::Library netlist;
    std::map<std::string, kit::LibGroup> liberty;     // by path

    FlavourContext(const std::string& kit_name, const std::string& corner_name, const Paths& paths,
                   const std::string& flavour_name)
        : kit(kit::Kit::open(kit_name)),
          corner(kit::corner(corner_name)),
          flavour(kit::flavour(flavour_name)),
          devices(device::load_flavour(paths.tables(), corner, flavour)),
          netlist(netlist::read_spice_file(kit.netlist(flavour))) {}

    solver::Models models() const {
        return {{flavour.nmos, &devices.n}, {flavour.pmos, &devices.p}};
    }

    const kit::LibGroup& liberty_of(const std::string& cell) {
        std::string path = kit::liberty_file_of(kit, cell, flavour, corner);
        auto found = liberty.find(path);
        if (found == liberty.end()) found = liberty.emplace(path, kit::read_liberty(path)).first;
        return found->second;
    }

    std::string liberty_path_of(const std::string& cell) const {
        return kit::liberty_file_of(kit, cell, flavour, corner);
    }
};

}  // namespace pifan::characterize
