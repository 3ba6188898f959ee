// Sparse LU by KLU
#include "solver/sparse_lu.hpp"

#include "common/error.hpp"

#include <algorithm>
#include <cmath>

namespace pifan::solver {

namespace {

std::string status_text(int status) {
    switch (status) {
        case KLU_OK: return "ok";
        case KLU_SINGULAR: return "singular";
        case KLU_OUT_OF_MEMORY: return "out of memory";
        case KLU_INVALID: return "invalid input";
        case KLU_TOO_LARGE: return "too large";
        default: return "status " + std::to_string(status);
    }
}

// KLU takes its index arrays without const, and only reads them
int* columns(const Eigen::SparseMatrix<double>& matrix) { return const_cast<int*>(matrix.outerIndexPtr()); }
int* rows(const Eigen::SparseMatrix<double>& matrix) { return const_cast<int*>(matrix.innerIndexPtr()); }
double* values(const Eigen::SparseMatrix<double>& matrix) { return const_cast<double*>(matrix.valuePtr()); }

}  // namespace

LuOrdering::LuOrdering(const Eigen::SparseMatrix<double>& pattern) {
    if (!pattern.isCompressed() || pattern.rows() != pattern.cols() || pattern.rows() == 0)
        throw Error("LU ordering needs a compressed square matrix");
    size_ = static_cast<int>(pattern.rows());
    starts_.assign(pattern.outerIndexPtr(), pattern.outerIndexPtr() + size_ + 1);
    rows_.assign(pattern.innerIndexPtr(), pattern.innerIndexPtr() + pattern.nonZeros());

    klu_defaults(&common_);
    symbolic_ = klu_analyze(size_, starts_.data(), rows_.data(), &common_);
    if (symbolic_ == nullptr) throw Error("KLU could not order the matrix (" + status_text(common_.status) + ")");
}

LuOrdering::~LuOrdering() { klu_free_symbolic(&symbolic_, &common_); }

bool LuOrdering::same_pattern(const Eigen::SparseMatrix<double>& matrix) const {
    if (!matrix.isCompressed() || matrix.rows() != size_ || matrix.cols() != size_ ||
        matrix.nonZeros() != static_cast<Eigen::Index>(rows_.size()))
        return false;
    return std::equal(starts_.begin(), starts_.end(), matrix.outerIndexPtr()) &&
           std::equal(rows_.begin(), rows_.end(), matrix.innerIndexPtr());
}

SparseLu::SparseLu(std::shared_ptr<const LuOrdering> ordering) : ordering_(std::move(ordering)) {
    if (!ordering_) throw Error("LU factors need an ordering");
    klu_defaults(&common_);

    // Leave the rows unscaled. The scaling took a third of each refactorisation and moved no
    // table of the CI sample by more than 1e-9 of itself; factorise() checks the pattern instead.
    common_.scale = -1;
}

SparseLu::~SparseLu() { release(); }

void SparseLu::release() {
    if (numeric_ != nullptr) klu_free_numeric(&numeric_, &common_);
    numeric_ = nullptr;
    valid_ = false;
}

bool SparseLu::factorise(const Eigen::SparseMatrix<double>& matrix) {
    if (!ordering_->same_pattern(matrix)) throw Error("LU factors asked for a matrix of another pattern");
    failure_.clear();
    singular_column_ = -1;
    if (numeric_ != nullptr && valid_ && refactor(matrix)) return true;
    return full(matrix);
}

bool SparseLu::refactor(const Eigen::SparseMatrix<double>& matrix) {
    // Drop the factors on a zero kept pivot, which leaves them unusable
    if (!klu_refactor(columns(matrix), rows(matrix), values(matrix), ordering_->symbolic_, numeric_, &common_)) {
        if (common_.status != KLU_SINGULAR)
            throw Error("KLU refactorisation failed (" + status_text(common_.status) + ")");
        release();
        return false;
    }
    double condition = 0;
    if (!estimate(condition) || condition < kKeptPivotShare * full_condition_) return false;
    ++refactorisations_;
    return true;
}

bool SparseLu::full(const Eigen::SparseMatrix<double>& matrix) {
    release();
    numeric_ = klu_factor(columns(matrix), rows(matrix), values(matrix), ordering_->symbolic_, &common_);
    if (numeric_ == nullptr) {
        if (common_.status != KLU_SINGULAR)
            throw Error("KLU factorisation failed (" + status_text(common_.status) + ")");
        singular_column_ = static_cast<int>(common_.singular_col);
        failure_ = "singular matrix";
        return false;
    }
    ++full_factorisations_;
    if (!estimate(full_condition_) || !(full_condition_ > 0)) {
        release();
        failure_ = "LU factors are not finite";
        return false;
    }
    valid_ = true;
    return true;
}

bool SparseLu::estimate(double& condition) {
    if (!klu_rcond(ordering_->symbolic_, numeric_, &common_))
        throw Error("KLU condition estimate failed (" + status_text(common_.status) + ")");
    condition = common_.rcond;
    return std::isfinite(condition);
}

void SparseLu::solve(Eigen::VectorXd& right) {
    if (!valid_ || numeric_ == nullptr) throw Error("no valid LU factors to solve with");
    if (right.size() != ordering_->size()) throw Error("right-hand side does not match the LU factors");
    if (!klu_solve(ordering_->symbolic_, numeric_, ordering_->size(), 1, right.data(), &common_))
        throw Error("KLU solve failed (" + status_text(common_.status) + ")");
}

}  // namespace pifan::solver
