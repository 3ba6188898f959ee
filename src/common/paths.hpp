// Folders of a build
#pragma once

#include <string>

namespace pifan {

struct Paths {
    std::string build = "build";
    std::string grids = "configs/grids";
    std::string decks = "decks";
    std::string tables() const { return build + "/tables"; }
    std::string runs() const { return build + "/runs"; }
    std::string liberty() const { return build + "/liberty"; }
    std::string reports() const { return build + "/reports"; }
    std::string fits() const { return build + "/fit"; }
};

}  // namespace pifan
