// Sparse LU by KLU
#pragma once

#include <Eigen/Sparse>
#include <klu.h>

#include <memory>
#include <string>
#include <vector>

namespace pifan::solver {

// KLU's ordering of one matrix pattern, made once and shared by every factorisation of it
class LuOrdering {
public:
    explicit LuOrdering(const Eigen::SparseMatrix<double>& pattern);
    ~LuOrdering();
    LuOrdering(const LuOrdering&) = delete;
    LuOrdering& operator=(const LuOrdering&) = delete;

    int size() const { return size_; }
    int nonzeros() const { return static_cast<int>(rows_.size()); }
    bool same_pattern(const Eigen::SparseMatrix<double>& matrix) const;

private:
    friend class SparseLu;
    int size_ = 0;
    std::vector<int> starts_, rows_;
    klu_common common_;
    klu_symbolic* symbolic_ = nullptr;
};

// LU factors of matrices of one ordering. A refactorisation keeps the pivots of the last
// full factorisation. The factorisation is made in full again when a kept pivot is zero,
// or when KLU's condition estimate (the least over the greatest pivot) falls below a
// thousandth of its figure at the last full factorisation. The pivot growth is not asked
// for, because it costs a pass over both the matrix and the factors at every iteration.
class SparseLu {
public:
    explicit SparseLu(std::shared_ptr<const LuOrdering> ordering);
    ~SparseLu();
    SparseLu(const SparseLu&) = delete;
    SparseLu& operator=(const SparseLu&) = delete;

    // False for a singular matrix or factors that are not finite, with failure() saying
    // which. Any other KLU error throws, and so does a matrix of another pattern.
    bool factorise(const Eigen::SparseMatrix<double>& matrix);

    // Overwrites the right-hand side with the solution. Throws without valid factors.
    void solve(Eigen::VectorXd& right);

    const std::string& failure() const { return failure_; }
    int singular_column() const { return singular_column_; }   // -1 unless singular
    int full_factorisations() const { return full_factorisations_; }
    int refactorisations() const { return refactorisations_; }

    // Kept pivots serve while the condition estimate stays above this share of its full-factorisation value
    static constexpr double kKeptPivotShare = 1e-3;

private:
    bool refactor(const Eigen::SparseMatrix<double>& matrix);
    bool full(const Eigen::SparseMatrix<double>& matrix);
    bool estimate(double& condition);
    void release();

    std::shared_ptr<const LuOrdering> ordering_;
    klu_common common_;
    klu_numeric* numeric_ = nullptr;
    bool valid_ = false;
    double full_condition_ = 0;
    std::string failure_;
    int singular_column_ = -1;
    int full_factorisations_ = 0, refactorisations_ = 0;
};

}  // namespace pifan::solver
