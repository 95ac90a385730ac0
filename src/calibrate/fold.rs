// Star-mesh folding of wire pieces

use std::collections::{BTreeMap, BTreeSet};

/// Conductances between nodes, each link held once in each direction
#[derive(Clone, Debug, PartialEq)]
pub struct Mesh<K: Ord> {
    links: BTreeMap<K, BTreeMap<K, f64>>,
}

/// Which nodes a fold eliminates
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Fold {
    /// Every node it is given
    All,
    /// A node only where its elimination adds no more links than it removes
    ///
    /// Eliminating a branch point of a trunk joins every node of the trunk to
    /// every other, which a sparse solve then pays for in fill.
    Sparse,
}

impl<K: Ord + Copy> Default for Mesh<K> {
    fn default() -> Self {
        Mesh { links: BTreeMap::new() }
    }
}

impl<K: Ord + Copy> Mesh<K> {
    pub fn new() -> Self {
        Self::default()
    }

    /// Add a conductance between two nodes, in parallel with any link there
    pub fn add(&mut self, a: K, b: K, siemens: f64) {
        if a == b {
            return;
        }
        *self.links.entry(a).or_default().entry(b).or_insert(0.0) += siemens;
        *self.links.entry(b).or_default().entry(a).or_insert(0.0) += siemens;
    }

    /// Conductance between two nodes, 0 where they are not linked
    pub fn siemens(&self, a: K, b: K) -> f64 {
        self.links.get(&a).and_then(|l| l.get(&b)).copied().unwrap_or(0.0)
    }

    /// Number of nodes linked to a node
    pub fn degree(&self, node: K) -> usize {
        self.links.get(&node).map_or(0, BTreeMap::len)
    }

    /// Every node with a link
    pub fn nodes(&self) -> impl Iterator<Item = K> + '_ {
        self.links.keys().copied()
    }

    /// Every link once, the lesser node first
    pub fn links(&self) -> impl Iterator<Item = (K, K, f64)> + '_ {
        self.links.iter().flat_map(|(&a, row)| row.iter().filter(move |(b, _)| a < **b).map(move |(&b, &g)| (a, b, g)))
    }

    /// Replace a node by links among its neighbours, g_ab = g_a g_b / (sum of g)
    ///
    /// This is the Schur complement of the node, exact for a node that no
    /// current enters other than through its links.
    pub fn eliminate(&mut self, node: K) {
        let Some(row) = self.links.remove(&node) else { return };
        let star: Vec<(K, f64)> = row.into_iter().collect();
        for (neighbour, _) in &star {
            if let Some(links) = self.links.get_mut(neighbour) {
                links.remove(&node);
                if links.is_empty() {
                    self.links.remove(neighbour);
                }
            }
        }
        let total: f64 = star.iter().map(|(_, g)| g).sum();
        for (i, &(a, ga)) in star.iter().enumerate() {
            for &(b, gb) in &star[i + 1..] {
                self.add(a, b, ga * gb / total);
            }
        }
    }

    /// Links that eliminating a node would add
    fn fill(&self, node: K) -> usize {
        let Some(row) = self.links.get(&node) else { return 0 };
        let neighbours: Vec<K> = row.keys().copied().collect();
        let mut added = 0;
        for (i, a) in neighbours.iter().enumerate() {
            for b in &neighbours[i + 1..] {
                if !self.links.get(a).is_some_and(|l| l.contains_key(b)) {
                    added += 1;
                }
            }
        }
        added
    }

    /// Eliminate nodes of a set in order of least degree, ties to the lesser node
    ///
    /// Returns the nodes eliminated, in order.
    pub fn fold(&mut self, nodes: &BTreeSet<K>, rule: Fold) -> Vec<K> {
        let mut left: BTreeSet<K> = nodes.clone();
        let mut order = Vec::new();
        loop {
            let mut candidates: Vec<(usize, K)> = left.iter().map(|&k| (self.degree(k), k)).collect();
            candidates.sort();
            let pick = candidates.into_iter().find(|&(degree, k)| rule == Fold::All || degree <= 3 || self.fill(k) <= degree);
            let Some((_, node)) = pick else { break };
            self.eliminate(node);
            left.remove(&node);
            order.push(node);
        }
        order
    }
}
