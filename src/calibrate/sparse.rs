// Sparse symmetric solve

use std::collections::{BTreeSet, HashMap};

use super::CalibrateError;

/// Elimination order and fill of a symmetric matrix, found once for its pattern
///
/// The factor is L D L^T without pivoting, which suits a conductance matrix:
/// it is symmetric and diagonally dominant, with every pivot positive.
#[derive(Clone, Debug)]
pub struct Pattern {
    size: usize,
    /// Place of each node in the elimination order
    place: Vec<usize>,
    /// Slots of the pivot at each place: start[k]..start[k + 1]
    start: Vec<usize>,
    /// Place of the later node of each slot
    later: Vec<usize>,
    /// Updates of the pivot at each place: update_start[k]..update_start[k + 1]
    update_start: Vec<usize>,
    /// Two slots of one pivot and the slot of the link between their later nodes
    updates: Vec<(usize, usize, usize)>,
    /// Slot of each link by the places of its nodes, lesser place first
    slot: HashMap<(usize, usize), usize>,
    /// Nodes of each slot
    ends: Vec<(usize, usize)>,
}

impl Pattern {
    /// Order and fill of `size` nodes joined by `links`, least degree first
    pub fn new(size: usize, links: impl IntoIterator<Item = (usize, usize)>) -> Pattern {
        let mut adjacent: Vec<BTreeSet<usize>> = vec![BTreeSet::new(); size];
        for (a, b) in links {
            if a != b {
                adjacent[a].insert(b);
                adjacent[b].insert(a);
            }
        }

        // Eliminate the node of least degree, ties to the lesser node, and join its neighbours
        let mut order = Vec::with_capacity(size);
        let mut done = vec![false; size];
        let mut neighbours: Vec<Vec<usize>> = vec![Vec::new(); size];
        for _ in 0..size {
            let node = (0..size).filter(|&i| !done[i]).min_by_key(|&i| (adjacent[i].len(), i)).unwrap();
            done[node] = true;
            order.push(node);
            let star: Vec<usize> = std::mem::take(&mut adjacent[node]).into_iter().collect();
            for &a in &star {
                adjacent[a].remove(&node);
                for &b in &star {
                    if a != b {
                        adjacent[a].insert(b);
                    }
                }
            }
            neighbours[node] = star;
        }
        let mut place = vec![0; size];
        for (k, &node) in order.iter().enumerate() {
            place[node] = k;
        }

        // Slots of each pivot, then the updates among them
        let mut start = vec![0];
        let mut later = Vec::new();
        let mut slot = HashMap::new();
        for &node in &order {
            let mut places: Vec<usize> = neighbours[node].iter().map(|&n| place[n]).collect();
            places.sort_unstable();
            for p in places {
                slot.insert((place[node], p), later.len());
                later.push(p);
            }
            start.push(later.len());
        }
        let mut update_start = vec![0];
        let mut updates = Vec::new();
        for k in 0..size {
            for t in start[k]..start[k + 1] {
                for u in t + 1..start[k + 1] {
                    let target = slot[&(later[t], later[u])];
                    updates.push((t, u, target));
                }
            }
            update_start.push(updates.len());
        }
        let mut ends = vec![(0, 0); later.len()];
        for k in 0..size {
            for t in start[k]..start[k + 1] {
                ends[t] = (order[k], order[later[t]]);
            }
        }
        Pattern { size, place, start, later, update_start, updates, slot, ends }
    }

    /// Number of off-diagonal entries of the factor, fill included
    pub fn slots(&self) -> usize {
        self.later.len()
    }

    /// Number of updates one factor makes
    pub fn work(&self) -> usize {
        self.updates.len() + self.later.len()
    }

    /// Slot of the link between two nodes
    pub fn slot(&self, a: usize, b: usize) -> Option<usize> {
        let (pa, pb) = (self.place[a], self.place[b]);
        self.slot.get(&(pa.min(pb), pa.max(pb))).copied()
    }

    /// Product A x, with A's diagonal by node and its off-diagonal entries by slot
    pub fn multiply(&self, diagonal: &[f64], off: &[f64], x: &[f64]) -> Vec<f64> {
        let mut y: Vec<f64> = diagonal.iter().zip(x).map(|(d, v)| d * v).collect();
        for (&(a, b), &value) in self.ends.iter().zip(off) {
            y[a] += value * x[b];
            y[b] += value * x[a];
        }
        y
    }

    /// Solve A x = rhs, with A's diagonal by node and its off-diagonal entries by slot
    pub fn solve(&self, diagonal: &[f64], off: &[f64], rhs: &[f64]) -> Result<Vec<f64>, CalibrateError> {
        let n = self.size;
        let mut d = vec![0.0; n];
        let mut z = vec![0.0; n];
        for node in 0..n {
            d[self.place[node]] = diagonal[node];
            z[self.place[node]] = rhs[node];
        }
        let mut l = off.to_vec();

        // Factor
        for k in 0..n {
            let pivot = d[k];
            if !(pivot.is_finite() && pivot > 0.0) {
                return Err(CalibrateError("the network's conductance matrix is singular".into()));
            }
            for &(t, u, target) in &self.updates[self.update_start[k]..self.update_start[k + 1]] {
                l[target] -= l[t] * l[u] / pivot;
            }
            for t in self.start[k]..self.start[k + 1] {
                d[self.later[t]] -= l[t] * l[t] / pivot;
                l[t] /= pivot;
            }
        }

        // Forward, diagonal and back substitution
        for k in 0..n {
            for t in self.start[k]..self.start[k + 1] {
                z[self.later[t]] -= l[t] * z[k];
            }
        }
        for k in 0..n {
            z[k] /= d[k];
        }
        for k in (0..n).rev() {
            let mut sum = z[k];
            for t in self.start[k]..self.start[k + 1] {
                sum -= l[t] * z[self.later[t]];
            }
            z[k] = sum;
        }
        let x: Vec<f64> = (0..n).map(|node| z[self.place[node]]).collect();
        if x.iter().all(|v| v.is_finite()) {
            Ok(x)
        } else {
            Err(CalibrateError("the network's solve gave a value that is not finite".into()))
        }
    }
}
