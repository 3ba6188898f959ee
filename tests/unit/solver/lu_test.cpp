// KLU factors and their fallbacks
#include "common/error.hpp"
#include "solver/solver.hpp"
#include "solver/sparse_lu.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdio>
#include <limits>
#include <memory>

using namespace pifan;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

// A full 2 x 2 matrix, row by row
Eigen::SparseMatrix<double> matrix(double a, double b, double c, double d) {
    Eigen::SparseMatrix<double> m(2, 2);
    std::vector<Eigen::Triplet<double>> entries{{0, 0, a}, {0, 1, b}, {1, 0, c}, {1, 1, d}};
    m.setFromTriplets(entries.begin(), entries.end());
    m.makeCompressed();
    return m;
}

std::shared_ptr<const solver::LuOrdering> ordering() {
    return std::make_shared<const solver::LuOrdering>(matrix(1, 1, 1, 1));
}

Eigen::VectorXd vector(double first, double second) {
    Eigen::VectorXd v(2);
    v << first, second;
    return v;
}

}  // namespace

TEST_CASE("A refactorisation keeps the pivots while they serve", "[solver][lu]") {
    std::puts("lu: factorise, then refactorise with the kept pivots");
    solver::SparseLu lu(ordering());
    REQUIRE(lu.factorise(matrix(4, 1, 1, 3)));
    REQUIRE(lu.factorise(matrix(5, 1, 1, 2)));
    CHECK(lu.full_factorisations() == 1);
    CHECK(lu.refactorisations() == 1);

    // [5 1; 1 2] x = [7; 5] gives x = [1; 2]
    Eigen::VectorXd x = vector(7, 5);
    lu.solve(x);
    CHECK(x[0] == Approx(1.0).epsilon(1e-14));
    CHECK(x[1] == Approx(2.0).epsilon(1e-14));
}

TEST_CASE("A kept pivot that turns zero falls back to a full factorisation", "[solver][lu]") {
    std::puts("lu: both diagonals become zero, so whichever pivot came first is now zero");
    solver::SparseLu lu(ordering());
    REQUIRE(lu.factorise(matrix(4, 1, 1, 3)));
    REQUIRE(lu.factorise(matrix(0, 1, 1, 0)));
    CHECK(lu.full_factorisations() == 2);
    CHECK(lu.refactorisations() == 0);

    Eigen::VectorXd x = vector(1, 2);
    lu.solve(x);
    std::printf("lu: solved [0 1; 1 0] x = [1; 2] as [%g; %g]\n", x[0], x[1]);
    CHECK(x[0] == 2.0);
    CHECK(x[1] == 1.0);
}

TEST_CASE("A kept pivot that shrinks past the condition limit is factorised again", "[solver][lu]") {
    std::puts("lu: diagonals of 1e-9 against off-diagonals of 1");
    solver::SparseLu lu(ordering());
    REQUIRE(lu.factorise(matrix(4, 1, 1, 3)));

    // Kept diagonal pivots give U = [1e-9 1; 0 -1e9], far past a thousandth of the first
    // factorisation's condition estimate, so the rows are pivoted afresh
    REQUIRE(lu.factorise(matrix(1e-9, 1, 1, 1e-9)));
    CHECK(lu.full_factorisations() == 2);
    CHECK(lu.refactorisations() == 0);
    Eigen::VectorXd x = vector(1 + 2e-9, 2 + 1e-9);
    lu.solve(x);
    CHECK(x[0] == Approx(2.0).epsilon(1e-14));
    CHECK(x[1] == Approx(1.0).epsilon(1e-14));

    // Once the rows are pivoted, diagonals a hundredfold smaller again keep those pivots
    REQUIRE(lu.factorise(matrix(1e-11, 1, 1, 1e-11)));
    CHECK(lu.full_factorisations() == 2);
    CHECK(lu.refactorisations() == 1);
}

TEST_CASE("A singular matrix leaves no factors to solve with", "[solver][lu]") {
    std::puts("lu: singular matrices, first and after a good one");
    solver::SparseLu first(ordering());
    CHECK_FALSE(first.factorise(matrix(1, 1, 1, 1)));
    CHECK(first.failure() == "singular matrix");
    CHECK(first.singular_column() >= 0);
    Eigen::VectorXd x = vector(1, 1);
    CHECK_THROWS_AS(first.solve(x), Error);

    // The factors of the good matrix are dropped, never reused for the singular one
    solver::SparseLu later(ordering());
    REQUIRE(later.factorise(matrix(4, 1, 1, 3)));
    CHECK_FALSE(later.factorise(matrix(2, 2, 3, 3)));
    CHECK_THROWS_AS(later.solve(x), Error);
    CHECK(x == vector(1, 1));

    // A good matrix afterwards is factorised in full
    REQUIRE(later.factorise(matrix(4, 1, 1, 3)));
    CHECK(later.full_factorisations() == 2);
}

TEST_CASE("Factors that are not finite are refused", "[solver][lu]") {
    std::puts("lu: a matrix that holds a NaN");
    solver::SparseLu lu(ordering());
    double nan = std::numeric_limits<double>::quiet_NaN();
    CHECK_FALSE(lu.factorise(matrix(nan, 1, 1, 3)));
    Eigen::VectorXd x = vector(1, 1);
    CHECK_THROWS_AS(lu.solve(x), Error);

    // Nor after good factors, whose refactorisation turns NaN
    REQUIRE(lu.factorise(matrix(4, 1, 1, 3)));
    CHECK_FALSE(lu.factorise(matrix(4, nan, 1, 3)));
    CHECK_THROWS_AS(lu.solve(x), Error);
}

TEST_CASE("Garbled input to the factors throws", "[solver][lu]") {
    std::puts("lu: another pattern, a wrong right-hand side, an empty ordering");
    solver::SparseLu lu(ordering());
    Eigen::SparseMatrix<double> diagonal(2, 2);
    diagonal.insert(0, 0) = 1;
    diagonal.insert(1, 1) = 1;
    diagonal.makeCompressed();
    CHECK_THROWS_AS(lu.factorise(diagonal), Error);

    REQUIRE(lu.factorise(matrix(4, 1, 1, 3)));
    Eigen::VectorXd three = Eigen::VectorXd::Ones(3);
    CHECK_THROWS_AS(lu.solve(three), Error);

    CHECK_THROWS_AS(solver::SparseLu(nullptr), Error);
    CHECK_THROWS_AS(solver::LuOrdering(Eigen::SparseMatrix<double>(0, 0)), Error);
}

TEST_CASE("A singular circuit fails with its name and the time", "[solver][lu]") {
    std::puts("lu: two shorts in parallel from out to ground");
    // in -1k- out, with two 0 ohm resistors from out to ground: their branch rows are
    // equal, so the matrix is singular at every time and by every DC method
    netlist::Circuit circuit;
    circuit.name = "shorted";
    int in = circuit.add_node("in"), out = circuit.add_node("out");
    circuit.resistors.push_back({"r1", in, out, 1e3});
    circuit.resistors.push_back({"r0a", out, 0, 0.0});
    circuit.resistors.push_back({"r0b", out, 0, 0.0});
    solver::Simulator simulator(circuit, {}, {{"in", solver::Waveform::constant(1.0)}});
    try {
        simulator.dc(2e-9);
        FAIL("a singular circuit gave a DC point");
    } catch (const solver::SolverError& error) {
        std::printf("lu: %s\n", error.what());
        CHECK_THAT(error.what(), ContainsSubstring("singular matrix of shorted at t=2e-09"));
        CHECK_THAT(error.what(), ContainsSubstring("in the column of"));
    }
}
